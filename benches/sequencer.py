#!/usr/bin/env python3
"""Sequencer testbench around the model and reset test, in Icarus"""

import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys
import threading

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"

# Icarus skips the ifnone timing paths of the kit's cell models, which the zero-delay runs never use
SKIPPED_PATH = "sorry: ifnone with an edge-sensitive path is not supported"

# Simulations, each a testbench, a design and bench parameters
BENCH = "tests/logic/sequencer_tb.sv"
MODEL = "model/gulrx_model.sv"
RESET = "tests/logic/reset_tb.sv"
RUNS = [
    ("dies_rtl", BENCH, "rtl", {"DIES": 7, "RUNS": 1}),
    ("phases_rtl", BENCH, "rtl", {"DIES": 1, "RUNS": 6}),
    ("phases_gates", BENCH, "gates", {"DIES": 1, "RUNS": 2}),
    ("reset_rtl", RESET, "rtl", {}),
    ("reset_gates", RESET, "gates", {}),
]
JOBS = 2

print_lock = threading.Lock()


def say(text):
    with print_lock:
        print(text, flush=True)


def run(command, log, label, env=None):
    """Run a tool, print its output as it comes, and return the output lines."""
    say(f"[{label}] $ " + " ".join(str(word) for word in command))
    lines = []
    skipped = 0
    with open(log, "w") as record:
        process = subprocess.Popen(command, cwd=ROOT, env=env, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            record.write(line)
            lines.append(line.rstrip("\n"))
            if SKIPPED_PATH in line:
                skipped += 1
            else:
                say(f"[{label}] {line.rstrip()}")
        process.wait()
    if skipped:
        say(f"[{label}] ({skipped} notes on skipped ifnone timing paths of kit cells)")
    if process.returncode != 0:
        raise RuntimeError(f"{label}: {command[0]} stopped with exit code {process.returncode}, see {log}")
    return lines


def figure(lines, name, label):
    """Return the last 'name = N' that a simulation printed."""
    values = [int(match[1]) for line in lines if (match := re.fullmatch(rf"{name} = (\d+)", line.strip()))]
    if not values:
        raise RuntimeError(f"{label}: the simulation printed no '{name} = N' line")
    return values[-1]


def simulate(work, label, bench, design, parameters):
    """Compile and run one testbench and return its output lines."""
    if bench == BENCH:
        design = [*design, MODEL]
    for source in [bench, *design]:
        if not (ROOT / source).is_file():
            raise RuntimeError(f"{label}: missing {source}")
    top = pathlib.Path(bench).stem
    binary = work / f"{label}.vvp"
    options = [f"-P{top}.{name}={value}" for name, value in parameters.items()]
    run(["iverilog", "-g2012", *options, "-o", binary, bench, *design], work / f"{label}.compile.log", label)
    return run(["vvp", "-n", binary], work / f"{label}.log", label)


def main():
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "sequencer_bench")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    rtl = sorted(str(path.relative_to(ROOT)) for path in (ROOT / "rtl").glob("*.sv"))
    if not rtl:
        sys.exit("no SystemVerilog under rtl/")

    # Map the RTL to kit cells for the gate-level runs
    try:
        run(["yosys", "-q", "-l", work / "synth.log", "-c", "flow/synth.tcl"], work / "synth.stdout.log",
            "synthesis", dict(os.environ, NETLIST_DIR=str(work)))
    except RuntimeError as error:
        sys.exit(str(error))
    designs = {
        "rtl": rtl,
        "gates": [str(work / "sequencer.v"), str(CELLS / "sg13g2_stdcell.v"), str(CELLS / "sg13g2_udp.v")],
    }

    # Run the testbenches two at a time
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        jobs = {label: pool.submit(simulate, work, label, bench, designs[design], parameters)
                for label, bench, design, parameters in RUNS}
    failures = unknowns = 0
    errors = []
    for label, bench, _, _ in RUNS:
        try:
            lines = jobs[label].result()
            if bench == BENCH:
                failures += figure(lines, "failures", label)
            else:
                unknowns += figure(lines, "unknowns", label)
        except RuntimeError as error:
            errors.append(str(error))
    if errors:
        sys.exit("\n".join(errors))

    print(f"bench_failures = {failures}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    main()
