#!/usr/bin/env python3
"""VDD ripple rejection against frequency, AGC idle and full"""

import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

from gulrx_measure import read_wrdata
from plot_common import core_view, new_axes, save

LIMIT_DB = 20.0
QUOTED_HZ = 100e6


def main(folder, path):
    folder = pathlib.Path(folder)
    view = core_view(folder)
    levels = {int(index): float(value) for index, value in
              re.findall(r"^state_ua_(\d+) = (\S+)", (folder / "run.log").read_text(), re.M)}
    if len(levels) != 2:
        raise ValueError(f"expected the idle and full states in {folder}/run.log, found {len(levels)}")
    print(f"supply rejection from {folder} ({view})")

    # Read each state and print its figures
    figure, axes = new_axes()
    lowest = LIMIT_DB
    for index, colour in zip(sorted(levels), ("tab:blue", "tab:orange")):
        data = read_wrdata(folder / f"psrr_{index}", ["ripple"])
        freq = data["frequency"]
        rejection = -20 * np.log10(data["ripple"])
        if not freq[0] <= QUOTED_HZ <= freq[-1]:
            raise ValueError(f"psrr_{index} does not reach {QUOTED_HZ:g} Hz")
        quoted = float(np.interp(np.log10(QUOTED_HZ), np.log10(freq), rejection))
        least = int(np.argmin(rejection))
        lowest = min(lowest, float(rejection[least]))
        name = "idle" if levels[index] == 0 else "full"
        print(f"AGC {name} ({levels[index]:g} uA DC): psrr {quoted:.2f} dB at 100 MHz, "
              f"least {rejection[least]:.2f} dB at {freq[least] / 1e6:.0f} MHz")
        axes.semilogx(freq, rejection, linewidth=1.0, color=colour, label=f"AGC {name}, {levels[index]:g} uA DC")

    # Draw
    axes.axhline(LIMIT_DB, color="tab:red", linewidth=0.9, linestyle="--", label=f"limit {LIMIT_DB:g} dB at 100 MHz")
    axes.axvline(QUOTED_HZ, color="gray", linewidth=0.7, linestyle=":")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylim(bottom=lowest - 5)
    axes.set_ylabel("ripple rejection, VDD to output (dB)")
    axes.set_title(f"gulrx typical, {view}, VDD ripple rejection", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    save(figure, path)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
