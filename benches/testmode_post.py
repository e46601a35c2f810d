#!/usr/bin/env python3
"""Signature decoded from TDO alone"""

import argparse
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from gulrx_measure import read_wrdata

TEST_EN_RISE_S = 607e-9
EXPECTED = 0b11111000
CODE_CYCLES = 32


def rising_edges(time, values, threshold):
    """Return the interpolated times at which values rise through threshold."""
    above = values > threshold
    edges = np.flatnonzero(~above[:-1] & above[1:])
    fraction = (threshold - values[edges]) / (values[edges + 1] - values[edges])
    return time[edges] + fraction * (time[edges + 1] - time[edges])


def decode(time, tclk, tdo, supply, start_s):
    """Return the start-bit edge index and the eight bits sampled on the rising TCLK edges after it."""
    edges = rising_edges(time, tclk, supply / 2)
    edges = edges[edges > start_s]
    levels = np.interp(edges, time, tdo) > supply / 2
    starts = np.flatnonzero(levels)
    if not len(starts):
        raise SystemExit("testmode: no start bit on TDO")
    first = int(starts[0])
    if first + 8 >= len(edges):
        raise SystemExit("testmode: the run ends before the eighth signature bit")
    bits = levels[first + 1:first + 9]
    return first, edges, sum(int(bit) << code for code, bit in enumerate(bits))


def figures(folder):
    data = read_wrdata(pathlib.Path(folder) / "testmode.dat", ["tclk", "tdo", "act", "vagc", "test"])
    time = data["time"]
    supply = float(np.max(data["tclk"]))
    print(f"reading {len(time)} points from {folder}")

    # Decode the frame from TDO
    first, edges, signature = decode(time, data["tclk"], data["tdo"], supply, TEST_EN_RISE_S)
    print(f"start bit at {edges[first] * 1e9:.1f} ns, {first} TCLK edges after TEST_EN rose")
    print(f"signature = {signature}")
    print(f"signature_bits = 0b{signature:08b}")
    print(f"signature_errors = {bin(signature ^ EXPECTED).count('1')}")

    # Report VAGC and AGC_ACT at the end of each code hold, read on the test line's own timing
    test_on = time[np.flatnonzero(data["test"] > supply / 2)]
    if len(test_on):
        begin = test_on[0]
        for code in range(8):
            end = begin + (code + 1) * CODE_CYCLES * 20e-9 - 1e-9
            print(f"code {code}: VAGC {np.interp(end, time, data['vagc']):.4f} V, "
                  f"AGC_ACT {int(np.interp(end, time, data['act']) > supply / 2)}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    figures(parser.parse_args().folder)
