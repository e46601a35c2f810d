#!/usr/bin/env python3
"""Eyes at 40 uA and 1.2 mA p-p PRBS7"""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

from frontend_post import BIT_S, WINDOW
from gulrx_measure import eye, plot_eye, prbs7, read_wrdata
from plot_common import core_view, shrink
from stimuli import BITS, SEED

LEVELS = {"40u": "40 uA", "1m2": "1.2 mA"}


def main(folder, path_40u, path_1m2):
    folder = pathlib.Path(folder)
    view = core_view(folder)
    data = read_wrdata(folder / "frontend.dat", [f"diff_{label}" for label in LEVELS])
    time = data["time"]
    bits = prbs7(BITS, SEED)
    print(f"eyes from {folder / 'frontend.dat'} ({view}), {len(time)} points")

    # Measure and draw each eye about 0 V
    for label, path in zip(LEVELS, (path_40u, path_1m2)):
        result = eye(time, data[f"diff_{label}"], bits, BIT_S, 0.0, *WINDOW)
        opening = 2 * min(result.lowest_one, -result.highest_zero) * 1e3
        print(f"{LEVELS[label]} p-p: eye height {result.eye_height_pct:.1f} % of swing ({opening:.1f} mV about 0 V), "
              f"swing {result.swing * 1e3:.1f} mV, mean {result.mean_level * 1e3:.2f} mV")
        window_ns = (WINDOW[1] - WINDOW[0]) * 1e9
        plot_eye(time, data[f"diff_{label}"], BIT_S, result.delay_s, *WINDOW, path,
                 f"gulrx typical, {view}, {LEVELS[label]} p-p PRBS7, last {window_ns:.1f} ns")
        shrink(path)


if __name__ == "__main__":
    main(*sys.argv[1:4])
