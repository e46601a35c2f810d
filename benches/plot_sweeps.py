#!/usr/bin/env python3
"""Swing against input level and the dark-to-light steps, from make sweeps"""

import argparse
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

from gulrx_measure import read_wrdata
from plot_common import new_axes, save

SCALE = {"u": 1e-6, "m": 1e-3}


def amperes(text):
    return float(text[:-1]) * SCALE[text[-1]]


def figures_of(folder):
    text = "".join(path.read_text(errors="replace") for path in sorted(folder.glob("*.log")))
    return {name: float(value) for name, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)$", text, re.M)}


def level_runs(runs, bench):
    """Return (amperes, run folder) of every run of one bench, by level."""
    found = []
    for folder in sorted(runs.glob(f"{bench}-*/spec/{bench}/*_ipp_*")):
        found.append((amperes(folder.name.split("_ipp_")[1]), folder))
    return sorted(found, key=lambda entry: entry[0])


def plot_levels(runs, model_points, path):
    points = [(level, figures_of(folder)) for level, folder in level_runs(runs, "sweep_level")]
    points = [(level, values) for level, values in points if "swing_mv" in values]
    if not points:
        raise SystemExit(f"no sweep_level figures under {runs}")
    figure, axes = new_axes()
    axes.semilogx([level * 1e6 for level, _ in points], [values["swing_mv"] for _, values in points], "o-",
                  label="transistors, extracted core")
    if model_points:
        axes.semilogx([level * 1e6 for level, _ in model_points], [swing for _, swing in model_points], "--",
                      label="real-number model")
    for level, values in points:
        print(f"{level * 1e6:g} uA p-p: swing {values['swing_mv']:.1f} mV, eye {values.get('eye_pct', float('nan')):.1f} %")
    axes.set_xlabel("input current (uA p-p, PRBS7)")
    axes.set_ylabel("output swing (mV, differential)")
    axes.set_title("gulrx typical, output swing against input level")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, path)


def plot_steps(runs, path):
    figure, axes = new_axes()
    count = 0
    for level, folder in level_runs(runs, "sweep_step"):
        data_path = folder / "sweep.dat"
        if not data_path.exists():
            continue
        data = read_wrdata(data_path, ["vagc"])
        axes.plot(data["time"] * 1e9, data["vagc"], label=f"{level * 1e6:g} uA p-p")
        count += 1
    if not count:
        raise SystemExit(f"no sweep_step data under {runs}")
    axes.axvline(1000, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlabel("time (ns), light from 1000 ns")
    axes.set_ylabel("VAGC (V)")
    axes.set_title("gulrx typical, extracted core, dark-to-light step")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, path)


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", default=str(ROOT / "build" / "sweeps" / "runs"))
    parser.add_argument("--levels-png", default=str(ROOT / "doc" / "swing_vs_level_typical.png"))
    parser.add_argument("--steps-png", default=str(ROOT / "doc" / "step_typical.png"))
    parser.add_argument("--model-levels", default=str(ROOT / "build" / "sweeps" / "model" / "levels.txt"),
                        help="swing against level from benches/model_sweeps.py, drawn when present")
    arguments = parser.parse_args()
    model_path = pathlib.Path(arguments.model_levels)
    model_points = [tuple(map(float, line.split())) for line in model_path.read_text().splitlines()] if model_path.exists() else []
    print(f"model curve: {model_path if model_points else 'none'}")
    plot_levels(pathlib.Path(arguments.runs), [(level, swing) for level, swing in model_points], arguments.levels_png)
    plot_steps(pathlib.Path(arguments.runs), arguments.steps_png)
