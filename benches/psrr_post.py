#!/usr/bin/env python3
"""Supply rejection, worse of the AGC states"""

import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from states_post import report

folder = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
rows = report(folder)
values = [float(value) for value in re.findall(r"^psrr_db_\d+ = (\S+)", (folder / "run.log").read_text(), re.M)]
if len(values) != len(rows):
    raise ValueError(f"{len(values)} rejection figures for {len(rows)} states")
print(f"psrr_db = {min(values):.3f}")
