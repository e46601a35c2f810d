#!/usr/bin/env python3
"""Whole front end at typical, outside sign-off"""

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from frontend import LEVELS, deck, measures, merge
from frontend_post import figures

MODELS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice")
TYPICAL = [
    f".lib {MODELS}/models/cornerMOSlv.lib mos_tt",
    f".lib {MODELS}/models/cornerMOShv.lib mos_tt",
    f".lib {MODELS}/models/cornerRES.lib res_typ",
    f".lib {MODELS}/models/cornerCAP.lib cap_typ",
    ".temp 27",
    ".param vdd=1.2",
    ".param vddh=3.3",
    ".option reltol=1e-4 method=gear",
]


def top_level():
    """Return the top level with absolute include paths and the drawn core taken from its extraction."""
    extracted = ROOT / "build" / "extracted" / "core.spice"
    if not extracted.exists():
        sys.exit(f"no extracted core at {extracted}: run make lvs first")
    lines = []
    for line in (ROOT / "spice" / "gulrx.spice").read_text().split("\n"):
        match = re.match(r"\.include\s+(\S+)", line)
        if match:
            path = (ROOT / "spice" / match[1]).resolve()
            line = f".include {extracted if path.name == 'core.spice' else path}"
        lines.append(line)
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--tclk-stopped", action="store_true", help="hold TCLK low for the whole run")
    arguments = parser.parse_args()
    folder = ROOT / "build" / ("tia_tclk_stopped" if arguments.tclk_stopped else "tia")
    shutil.rmtree(folder, ignore_errors=True)
    print(f"running the front end at typical, with the extracted core, in {folder}" + (" with TCLK held low" if arguments.tclk_stopped else ""))

    # Write both levels' decks and run them side by side
    environment = dict(os.environ, PDK="ihp-sg13g2")
    runs = []
    for level in LEVELS:
        (folder / level).mkdir(parents=True)
        lines = deck(level, top_level()).split("\n")
        if arguments.tclk_stopped:
            lines = ["vclk clkin 0 0" if line.startswith("vclk ") else line for line in lines]
        (folder / level / "run.sp").write_text("\n".join([lines[0], *TYPICAL, *lines[1:]]))
        shutil.copy(pathlib.Path(MODELS) / ".spiceinit", folder / level / ".spiceinit")
        log = open(folder / level / "run.log", "w")
        runs.append((level, log, subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder / level, env=environment,
                                                  stdout=log, stderr=subprocess.STDOUT)))
    for level, log, process in runs:
        code = process.wait()
        log.close()
        text = (folder / level / "run.log").read_text()
        errors = [line for line in text.split("\n") if line.lower().startswith("error")]
        if code or errors:
            sys.exit(f"ngspice failed, see {folder / level / 'run.log'}: {errors[:2]}")
        for name, value in measures(text, level).items():
            print(f"{name} = {value:.5g}")

    # Measure the eye and draw it
    merge(folder)
    figures(folder, folder / "eye.png")


if __name__ == "__main__":
    main()
