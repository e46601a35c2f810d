#!/usr/bin/env python3
"""Records too long for the transistors, from the model with its parameters at typical"""

import argparse
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

from frontend_post import BIT_S, WINDOW
from gulrx_measure import eye, prbs7, pwl_points, read_wrdata, settling_time
from plot_common import new_axes, save
from stimuli import BIT_NS, BITS, EDGE_NS, SEED

LEVELS_A = np.geomspace(10e-6, 2e-3, 16)
# Long record: dark, 1.2 mA p-p, dark, 40 uA p-p, each segment in ns
SEGMENTS = [(0.0, 1000.0, 0.0), (1000.0, 5000.0, 1.2e-3), (5000.0, 8000.0, 0.0), (8000.0, 12000.0, 40e-6)]
PERIOD_S = 127 * BIT_S


def compile_model(parameters, folder):
    executable = folder / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(parameters), "-o", str(executable),
                    str(ROOT / "model" / "gulrx_model.sv"), str(ROOT / "model" / "testbench.sv")], check=True)
    return executable


def run_case(executable, folder, name, points, stop_ns):
    stimulus = folder / f"{name}.txt"
    stimulus.write_text("".join(f"{time:.6e} {value:.6e}\n" for time, value in points))
    result = subprocess.run(["vvp", "-n", executable.name, f"+stimulus={stimulus.name}", f"+record={name}.dat",
                             f"+stop_ns={stop_ns}"], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit(f"model_sweeps: vvp failed on {name}: {result.stderr[-500:]}")
    return read_wrdata(folder / f"{name}.dat", ["diff", "vagc"])


def long_points():
    """Corners of the long record's photocurrent, segment by segment."""
    points = [(0.0, 0.0)]
    for start, stop, peak in SEGMENTS:
        if peak == 0.0:
            points.append((stop * 1e-9, 0.0))
            continue
        bits = prbs7(int(round((stop - start) / BIT_NS)), SEED)
        segment = pwl_points(bits, BIT_NS, EDGE_NS, 0.0, peak, start)
        points += [point for point in segment if point[0] > points[-1][0]]
        points.append(((stop + 0.1) * 1e-9, 0.0))
    return points


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("parameters", help="folder of the model bench's run at typical, holding model_parameters.svh")
    parser.add_argument("--out", default=str(ROOT / "build" / "sweeps" / "model"))
    parser.add_argument("--levels-png", default=str(ROOT / "doc" / "swing_vs_level_typical.png"))
    parser.add_argument("--long-png", default=str(ROOT / "doc" / "model_long_typical.png"))
    arguments = parser.parse_args()
    parameters = pathlib.Path(arguments.parameters)
    if not (parameters / "model_parameters.svh").exists():
        raise SystemExit(f"model_sweeps: no model_parameters.svh in {parameters}")
    folder = pathlib.Path(arguments.out)
    folder.mkdir(parents=True, exist_ok=True)
    executable = compile_model(parameters, folder)
    print(f"model from {parameters / 'model_parameters.svh'}, runs in {folder}", flush=True)

    # Sweep the level, 600 ns from power-up each
    bits = prbs7(BITS, SEED)
    swings = []
    for level in LEVELS_A:
        data = run_case(executable, folder, f"level_{level * 1e6:.0f}u", pwl_points(bits, BIT_NS, EDGE_NS, 0.0, level, 0.0), 600.0)
        result = eye(data["time"], data["diff"], bits, BIT_S, 0.0, *WINDOW)
        swings.append((level, result.swing * 1e3))
        print(f"model {level * 1e6:7.1f} uA p-p: swing {result.swing * 1e3:6.1f} mV, eye {result.eye_height_pct:5.1f} %", flush=True)
    (folder / "levels.txt").write_text("".join(f"{level:.6e} {swing:.4f}\n" for level, swing in swings))

    # Run the long record and time each change of light
    stop_ns = SEGMENTS[-1][1]
    data = run_case(executable, folder, "long", long_points(), stop_ns)
    time, vagc = data["time"], data["vagc"]
    for start, stop, peak in SEGMENTS[1:]:
        inside = (time >= start * 1e-9) & (time <= stop * 1e-9)
        try:
            settle = settling_time(time[inside], vagc[inside], 0.01, stop * 1e-9 - PERIOD_S) - start * 1e-9
            text = f"VAGC settled {settle * 1e9:.0f} ns after the change"
        except ValueError as error:
            text = f"VAGC not settled: {error}"
        print(f"model long record, {peak * 1e6:g} uA p-p from {start:g} ns: VAGC {vagc[inside][-1]:.3f} V at the end, {text}", flush=True)

    # Draw the long record
    figure, axes = new_axes()
    step = max(1, len(time) // 20000)
    axes.plot(time[::step] * 1e6, data["diff"][::step] * 1e3, linewidth=0.3, color="tab:grey", label="output (mV)")
    other = axes.twinx()
    other.plot(time[::step] * 1e6, vagc[::step], color="tab:blue", label="VAGC (V)")
    axes.set_xlabel("time (us): dark, 1.2 mA p-p from 1 us, dark from 5 us, 40 uA p-p from 8 us")
    axes.set_ylabel("differential output (mV)")
    other.set_ylabel("VAGC (V)")
    axes.set_title("gulrx typical, real-number model, long AGC record")
    save(figure, arguments.long_png)
    print(f"model sweeps written to {folder}", flush=True)


if __name__ == "__main__":
    main()
