#!/usr/bin/env python3
"""Datasheet curves at typical"""

import argparse
import os
import pathlib
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "benches/plots.toml"
CORNER = "typical"
CORES = 2
CRASH_MARKS = ("ngspice: Error", "Traceback", "SIGNOFF ERROR", "timed out")
EXTRACTED = ROOT / "build" / "extracted" / "core.spice"
FRONTEND = ROOT / "build" / "tia" / "frontend.dat"

# The eye job comes first because its transient is the longest run
PLOTS = [
    {"name": "eye", "script": "benches/plot_eye.py", "png": ["doc/eye_40u_typical.png", "doc/eye_1m2_typical.png"]},
    {"name": "zt", "bench": "peaking", "script": "benches/plot_zt.py", "png": ["doc/zt_states_typical.png"]},
    {"name": "noise", "bench": "plot_noise", "script": "benches/plot_noise.py", "png": ["doc/noise_typical.png"]},
    {"name": "psrr", "bench": "plot_psrr", "script": "benches/plot_psrr.py", "png": ["doc/psrr_typical.png"]},
]


def prepare(plot, out):
    """Set the command that the plot needs, if any, and the folder that its script reads."""
    if "bench" in plot:
        run_folder = out / plot["name"]
        plot["command"] = ["signoff", "sim", CONFIG, plot["bench"], "--corner", CORNER, "-j", "1",
                           "-D", f"run={plot['name']}", "--out", str(run_folder)]
        plot["folder"] = run_folder / "spec" / plot["bench"] / CORNER
        return
    plot["folder"] = FRONTEND.parent
    if FRONTEND.exists() and EXTRACTED.exists() and FRONTEND.stat().st_mtime > EXTRACTED.stat().st_mtime:
        plot["command"] = None
        print(f"{plot['name']}: reading {FRONTEND.relative_to(ROOT)}, newer than {EXTRACTED.relative_to(ROOT)}", flush=True)
    else:
        plot["command"] = ["make", "--no-print-directory", "tia"]


def draw(plot):
    """Run the plot's script on its folder, and return whether it wrote every PNG."""
    folder = os.path.relpath(plot["folder"], ROOT)
    print(f"{plot['name']}: plotting from {folder}", flush=True)
    started = time.time()
    result = subprocess.run([sys.executable, plot["script"], str(folder), *plot["png"]], cwd=ROOT)

    # Check that every PNG was written now, because an old one stays in place when a script fails
    stale = [path for path in plot["png"] if not (ROOT / path).exists() or (ROOT / path).stat().st_mtime < started - 1]
    if result.returncode or stale:
        print(f"{plot['name']}: plot FAILED" + (f", {' '.join(stale)} not written" if stale else ""), flush=True)
        return False
    return True


def finish(plot, out):
    """Judge a finished run and draw its plot."""
    text = (out / "logs" / f"{plot['name']}.log").read_text(errors="replace")
    crashed = plot["process"].returncode not in (0, 1) or any(mark in text for mark in CRASH_MARKS)
    if plot["command"][0] == "make":
        crashed = crashed or plot["process"].returncode != 0
    if crashed:
        print(f"{plot['name']}: run FAILED after {time.time() - plot['start']:.0f} s, see {out / 'logs' / plot['name']}.log",
              flush=True)
        print("\n".join(text.splitlines()[-6:]), flush=True)
        return False

    # A row that is not met leaves the curve good, so it is shown and plotted
    missed = [line for line in text.splitlines() if line.startswith("row ") and ", missed" in line]
    print(f"{plot['name']}: run done after {time.time() - plot['start']:.0f} s"
          + (f", {len(missed)} rows missed" if missed else ""), flush=True)
    for line in missed:
        print(f"  {line}", flush=True)
    return draw(plot)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/plots", help="folder for the signoff runs and their logs")
    parser.add_argument("--only", help="make only the plots whose name contains this text")
    arguments = parser.parse_args()
    out = ROOT / arguments.out
    (out / "logs").mkdir(parents=True, exist_ok=True)
    plots = [plot for plot in PLOTS if not arguments.only or arguments.only in plot["name"]]
    if not plots:
        sys.exit(f"no plot matches {arguments.only}")
    for plot in plots:
        prepare(plot, out)

    # Draw the plots that need no run
    results = {}
    for plot in plots:
        if plot["command"] is None:
            results[plot["name"]] = draw(plot)

    # Run the rest on at most two cores, and draw each as its run ends
    waiting = [plot for plot in plots if plot["command"]]
    running = []
    while waiting or running:
        while waiting and len(running) < CORES:
            plot = waiting.pop(0)
            plot["log"] = open(out / "logs" / f"{plot['name']}.log", "w")
            plot["process"] = subprocess.Popen(plot["command"], cwd=ROOT, stdout=plot["log"], stderr=subprocess.STDOUT)
            plot["start"] = time.time()
            running.append(plot)
            print(f"{plot['name']}: started {' '.join(plot['command'])}", flush=True)
        time.sleep(2)
        for plot in list(running):
            if plot["process"].poll() is None:
                continue
            running.remove(plot)
            plot["log"].close()
            results[plot["name"]] = finish(plot, out)

    # Report
    failed = [name for name, good in results.items() if not good]
    print(f"{len(results) - len(failed)} of {len(results)} plots written" + (f", failed: {' '.join(failed)}" if failed else ""),
          flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
