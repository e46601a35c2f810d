#!/usr/bin/env python3
"""Frontend figures from the transient"""

import argparse
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

from gulrx_measure import eye, first_crossing, plot_eye, prbs7, read_wrdata, settling_time, swing_span_db, worst
from stimuli import BIT_NS, BITS, SEED

BIT_S = BIT_NS * 1e-9
WINDOW = (498.4e-9, 600e-9)
SETTLE_TOLERANCE_V = 0.01


def figures(folder, plot=None):
    data = read_wrdata(pathlib.Path(folder) / "frontend.dat", ["diff_40u", "diff_1m2", "vagc_40u", "vagc_1m2"])
    time = data["time"]
    bits = prbs7(BITS, SEED)
    print(f"reading {len(time)} points from {folder}")

    # Measure both eyes about 0 V
    results = {}
    for label in ("40u", "1m2"):
        result = eye(time, data[f"diff_{label}"], bits, BIT_S, 0.0, *WINDOW)
        results[label] = result
        print(f"eye_{label}_pct = {result.eye_height_pct:.3f}")
        print(f"swing_{label}_mv = {result.swing * 1e3:.3f}")
        print(f"mean_{label}_mv = {result.mean_level * 1e3:.3f}")
        print(f"delay_{label}_ps = {result.delay_s * 1e12:.1f}")
    worse_label, worse_height = worst(results, "eye_height_pct")
    print(f"eye_height_pct = {worse_height:.3f}")
    print(f"swing_span_db = {swing_span_db(results['40u'].swing, results['1m2'].swing):.3f}")

    # Time the AGC settling at 1.2 mA from the supply ramp
    settle = settling_time(time, data["vagc_1m2"], SETTLE_TOLERANCE_V, WINDOW[0])
    print(f"settle_1m2_ns = {settle * 1e9:.1f}")

    # Time the 40 uA engagement from the floor
    vagc = data["vagc_40u"]
    start = vagc[time.searchsorted(50e-9)]
    final = vagc[time >= WINDOW[0]].mean()
    if final - start > 0.02:
        engage = first_crossing(time, vagc, (start + final) / 2)
        print(f"engage_40u_ns = {engage * 1e9:.1f}")
        print("engaged_40u = 1")
    else:
        print("engaged_40u = 0")

    # Plot the worse eye
    if plot:
        plot_eye(time, data[f"diff_{worse_label}"], BIT_S, results[worse_label].delay_s, *WINDOW, plot,
                 f"gulrx typical, {'40 uA' if worse_label == '40u' else '1.2 mA'} p-p PRBS7, last 101.6 ns")
        print(f"wrote {plot}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--plot")
    arguments = parser.parse_args()
    figures(arguments.folder, arguments.plot)
