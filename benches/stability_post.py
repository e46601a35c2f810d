#!/usr/bin/env python3
"""Loop margins from the stability sweep"""

import math
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

from gulrx_measure import double_injection, margins, read_wrdata
from states_post import ONSET_UA, report

REFERENCE_HZ = 50e6
CAPACITANCE_HZ = 500e6


def tia_estimate(path):
    """Phase margin of the equivalent two-pole loop from the closed-loop damping, a cross-check."""
    data = read_wrdata(path, ["zmag", "zphase"])
    frequency, magnitude, phase = data["frequency"], data["zmag"], np.degrees(data["zphase"])
    reference = np.interp(math.log10(REFERENCE_HZ), np.log10(frequency), magnitude)
    lag = np.interp(math.log10(REFERENCE_HZ), np.log10(frequency), phase) - phase
    if lag.max() < 90:
        raise ValueError(f"{path}: the response never lags 90 degrees")

    # Read Q where the lag reaches 90 degrees
    index = int(np.argmax(lag >= 90))
    share = (90 - lag[index - 1]) / (lag[index] - lag[index - 1])
    natural = 10 ** (math.log10(frequency[index - 1]) + share * math.log10(frequency[index] / frequency[index - 1]))
    quality = np.interp(math.log10(natural), np.log10(frequency), magnitude) / reference
    damping = 1 / (2 * quality)
    margin = math.degrees(math.atan(2 * damping / math.sqrt(math.sqrt(1 + 4 * damping ** 4) - 2 * damping ** 2)))
    return margin, natural, quality


def agc_margin(path):
    """Crossover and phase margin from T = 1 / (j w C Z) - 1 at the integrator node."""
    data = read_wrdata(path, ["zreal", "zimag"])
    frequency = data["frequency"]
    impedance = data["zreal"] + 1j * data["zimag"]
    omega = 2 * math.pi * frequency

    # Take the node capacitance where the loop has no gain left
    probe = int(np.argmin(abs(frequency - CAPACITANCE_HZ)))
    capacitance = (1 / (1j * omega[probe] * impedance[probe])).real
    loop = 1 / (1j * omega * capacitance * impedance) - 1
    gain = abs(loop)
    if gain[0] < 1 or gain[-1] > 1:
        raise ValueError(f"{path}: the loop gain does not cross unity inside the sweep")
    index = int(np.argmax(gain < 1))
    share = math.log(gain[index - 1]) / math.log(gain[index - 1] / gain[index])
    crossover = frequency[index - 1] * (frequency[index] / frequency[index - 1]) ** share
    phase = np.degrees(np.unwrap(np.angle(loop)))
    margin = 180 + np.interp(math.log10(crossover), np.log10(frequency), phase)
    return margin, crossover, capacitance


def integrator_loop(folder, name, index, label):
    """Print and return the margin and crossover of an integrator loop read at its node in one state."""
    margin, crossover, capacitance = agc_margin(folder / f"{name}_{index}")
    print(f"{name}_pm_deg_{index} = {margin:.2f}")
    print(f"{name}_crossover_mhz_{index} = {crossover / 1e6:.3f}")
    print(f"state {index}: {label} crossover {crossover / 1e6:.2f} MHz  margin {margin:.1f} deg  "
          f"node {capacitance * 1e12:.2f} pF")
    return margin, crossover


def tian_margin(folder, side, index):
    """Crossover and phase margin of one shunt-feedback loop from its double injection."""
    voltage = read_wrdata(folder / f"tianv_{side}_{index}", ["tv_re", "tv_im"])
    current = read_wrdata(folder / f"tiani_{side}_{index}", ["ti_re", "ti_im"])
    if len(voltage["frequency"]) != len(current["frequency"]):
        raise ValueError(f"{side} state {index}: the two injections have different sweeps")
    loop = double_injection(voltage["tv_re"] + 1j * voltage["tv_im"], current["ti_re"] + 1j * current["ti_im"])
    crossover, margin = margins(voltage["frequency"], loop)
    return margin, crossover, abs(loop[0])


def figures(folder):
    """Print the state table, both loops' margins at every state and the worst of each."""
    folder = pathlib.Path(folder)
    rows = report(folder)
    tia_worst, estimate_worst, agc_worst, offset_worst, offset_fastest = None, None, None, None, None
    for index, row in enumerate(rows):
        for side in ("main", "replica"):
            margin, crossover, dc_gain = tian_margin(folder, side, index)
            print(f"tia_pm_{side}_deg_{index} = {margin:.2f}")
            print(f"tia_crossover_{side}_ghz_{index} = {crossover / 1e9:.3f}")
            print(f"state {index}: {side} TIA loop gain {dc_gain:.2f} at 1 MHz, crossover {crossover / 1e9:.2f} GHz, "
                  f"margin {margin:.1f} deg")
            tia_worst = margin if tia_worst is None else min(tia_worst, margin)
        estimate, natural, quality = tia_estimate(folder / f"tia_{index}")
        print(f"tia_pm_estimate_deg_{index} = {estimate:.2f}")
        print(f"state {index}: two-pole estimate f0 {natural / 1e9:.2f} GHz  Q {quality:.3f}  margin {estimate:.1f} deg")
        estimate_worst = estimate if estimate_worst is None else min(estimate_worst, estimate)
        if row["state_ua"] >= ONSET_UA:
            margin, _ = integrator_loop(folder, "agc", index, "AGC")
            agc_worst = margin if agc_worst is None else min(agc_worst, margin)
        margin, crossover = integrator_loop(folder, "offset", index, "offset loop")
        offset_worst = margin if offset_worst is None else min(offset_worst, margin)
        offset_fastest = crossover if offset_fastest is None else max(offset_fastest, crossover)
    print(f"tia_pm_deg = {tia_worst:.2f}")
    print(f"tia_pm_estimate_deg = {estimate_worst:.2f}")
    print(f"agc_pm_deg = {agc_worst:.2f}")
    print(f"offset_pm_deg = {offset_worst:.2f}")
    print(f"offset_crossover_mhz = {offset_fastest / 1e6:.3f}")


if __name__ == "__main__":
    figures(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
