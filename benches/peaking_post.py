#!/usr/bin/env python3
"""Peaking at every AGC state"""

import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

from gulrx_measure import peaking_db, read_wrdata
from states_post import report

folder = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
rows = report(folder)

# Take the worst peaking over the states
worst = None
for index in range(len(rows)):
    data = read_wrdata(folder / f"peaking_{index}", ["zmag"])
    value = peaking_db(data["frequency"], data["zmag"], 50e6)
    print(f"peaking_{index}_db = {value:.3f}")
    worst = value if worst is None else max(worst, value)
print(f"peaking_db = {worst:.3f}")
