#!/usr/bin/env python3
"""Peaking at every AGC state"""

import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

from gulrx_measure import peaking_db, read_wrdata, worst
from states_post import report

folder = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
rows = report(folder)

# Take the worst peaking over the states
values = {}
for index in range(len(rows)):
    data = read_wrdata(folder / f"peaking_{index}", ["zmag"])
    values[index] = peaking_db(data["frequency"], data["zmag"], 50e6)
    print(f"peaking_{index}_db = {values[index]:.3f}")
print(f"peaking_db = {worst(values, 'peaking_db')[1]:.3f}")
