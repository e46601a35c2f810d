"""ngspice start-up file and batch run for the command benches"""

import os
import pathlib
import re
import subprocess
import sys

FAILURE = re.compile(r"^\s*Error|simulation\(s\) aborted|Timestep too small", re.M | re.I)


def write_spiceinit(folder):
    """Write the ngspice start-up file with the kit's compiled device models."""
    osdi = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    (pathlib.Path(folder) / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(
        f"osdi {osdi / name}.osdi\n" for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")))


def run_deck(folder, label):
    """Run run.sp in folder, stop the bench if ngspice fails, and return the log's text."""
    folder = pathlib.Path(folder)
    write_spiceinit(folder)
    print(f"{label}: running ngspice", file=sys.stderr)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text()
    if result.returncode != 0 or FAILURE.search(text):
        print(text[-3000:], file=sys.stderr)
        raise SystemExit(f"{label}: ngspice failed")
    return text
