#!/usr/bin/env python3
"""Transimpedance against frequency at each AGC state"""

import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

from gulrx_measure import bandwidth_hz, peaking_db, read_wrdata
from plot_common import core_view, new_axes, save

REFERENCE_HZ = 10e6
PEAKING_FROM_HZ = 50e6


def main(folder, path):
    folder = pathlib.Path(folder)
    levels = {int(index): float(value) for index, value in
              re.findall(r"^state_ua_(\d+) = (\S+)", (folder / "run.log").read_text(), re.M)}
    if not levels:
        raise ValueError(f"no AGC states in {folder}/run.log")
    view = core_view(folder)
    print(f"transimpedance from {folder} ({view})")

    # Read each state and print its figures
    from matplotlib import colormaps

    figure, axes = new_axes()
    colours = colormaps["viridis"](np.linspace(0.0, 0.9, len(levels)))
    for colour, index in zip(colours, sorted(levels)):
        data = read_wrdata(folder / f"peaking_{index}", ["zmag"])
        freq, zmag = data["frequency"], data["zmag"]
        low = float(np.interp(np.log10(REFERENCE_HZ), np.log10(freq), zmag))
        try:
            bandwidth = f"{bandwidth_hz(freq, zmag, REFERENCE_HZ) / 1e6:.0f} MHz"
        except ValueError:
            bandwidth = f"over {freq[-1] / 1e9:g} GHz"
        print(f"state {index:2d} at {levels[index]:5g} uA DC: Zt {low:7.1f} Ohm at 10 MHz, "
              f"-3 dB at {bandwidth}, peaking {peaking_db(freq, zmag, PEAKING_FROM_HZ):.2f} dB")
        axes.semilogx(freq, 20 * np.log10(zmag), linewidth=0.9, color=colour, label=f"{levels[index]:g} uA")

    # Draw
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("transimpedance (dBOhm)")
    axes.set_title(f"gulrx typical, {view}, AGC states 0 to 600 uA DC", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=6, ncol=3)
    save(figure, path)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
