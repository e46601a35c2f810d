#!/usr/bin/env python3
"""Frontend bench, each light level on a receiver of its own run"""

import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "python"))

from frontend_post import figures
from gulrx_measure import read_wrdata
from ngspice_run import run_deck
from stability import top_level

LEVELS = ("40u", "1m2")
MEASURE = re.compile(r"^((?:in_peak|vagc_peak|vagc_end|shunt_vgs_peak)_\w+_v)\s*=\s*([-+0-9.eE]+)", re.M)


def deck(level, top):
    """Return the deck of one level, with the given lines in place of the top level's include."""
    lines = []
    for line in (ROOT / "benches" / "frontend.sp").read_text().splitlines():
        line = line.replace("@LEVEL@", level)
        match = re.match(r"\.include\s+(\S+)", line)
        if match and match[1].endswith("gulrx.spice"):
            lines += top
        elif match:
            lines.append(f".include {(ROOT / 'benches' / os.path.expandvars(match[1])).resolve()}")
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def measures(text, level):
    """Return the deck's measures of one level, each of which must have found its event."""
    found = dict(MEASURE.findall(text))
    names = [f"{name}_{level}_v" for name in ("in_peak", "vagc_peak", "vagc_end", "shunt_vgs_peak")]
    missing = [name for name in names if name not in found]
    if missing:
        raise SystemExit(f"frontend {level}: no value for {', '.join(missing)}")
    return {name: float(found[name]) for name in names}


def merge(folder):
    """Join the levels' records, written on the same linearized grid, into frontend.dat."""
    columns, time = {}, None
    for level in LEVELS:
        data = read_wrdata(folder / level / f"frontend_{level}.dat", [f"diff_{level}", f"vagc_{level}"])
        if time is not None and (len(data["time"]) != len(time) or np.abs(data["time"] - time).max() > 1e-15):
            raise SystemExit(f"frontend {level}: its time grid differs from the first level's")
        time = data["time"]
        columns.update({name: data[name] for name in (f"diff_{level}", f"vagc_{level}")})
    names = ["diff_40u", "diff_1m2", "vagc_40u", "vagc_1m2"]
    np.savetxt(folder / "frontend.dat", np.column_stack([time] + [columns[name] for name in names]),
               header=" ".join(["time"] + names), comments="", fmt="%.9e")


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    top = [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"] + top_level()

    # Run each level on its own receiver, so that a mismatch sample is the same die at both levels
    for level in LEVELS:
        (folder / level).mkdir(exist_ok=True)
        (folder / level / "run.sp").write_text(deck(level, top))
        text = run_deck(folder / level, f"frontend {level}")
        for name, value in measures(text, level).items():
            print(f"{name} = {value:.5g}")

    merge(folder)
    figures(folder)


if __name__ == "__main__":
    main()
