#!/usr/bin/env python3
"""Eye, swing and AGC timing of one sweep run"""

import argparse
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

from gulrx_measure import eye, prbs7, read_wrdata, settling_time
from stimuli import BIT_NS, BITS, SEED

BIT_S = BIT_NS * 1e-9
RUN_S = 600e-9
PERIOD_S = 127 * BIT_S
SETTLE_TOLERANCE_V = 0.01


def figures(folder, light_start_s):
    data = read_wrdata(pathlib.Path(folder) / "sweep.dat", ["diff", "vagc"])
    time = data["time"]
    stop = min(light_start_s + RUN_S, time[-1])
    window = (stop - PERIOD_S, stop)
    print(f"reading {len(time)} points from {folder}, light from {light_start_s * 1e9:g} ns")

    # Measure the eye over the last PRBS7 period
    result = eye(time, data["diff"], prbs7(BITS, SEED), BIT_S, light_start_s, *window)
    print(f"eye_pct = {result.eye_height_pct:.3f}")
    print(f"swing_mv = {result.swing * 1e3:.3f}")
    print(f"mean_mv = {result.mean_level * 1e3:.3f}")

    # Time the AGC from the start of the light
    try:
        settle = settling_time(time, data["vagc"], SETTLE_TOLERANCE_V, window[0])
        print(f"settle_ns = {(settle - light_start_s) * 1e9:.1f}")
    except ValueError as error:
        print(f"VAGC has not settled: {error}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--light-start-ns", type=float, default=0.0)
    arguments = parser.parse_args()
    figures(arguments.folder, arguments.light_start_ns * 1e-9)
