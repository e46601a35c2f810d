#!/usr/bin/env python3
"""Sequencer through the OpenROAD flow, with its route violations and corner slacks"""

import json
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
PROGRESS = re.compile(r"^(flow:|corner |Running |\[ERROR|Error|make: \*\*\*)")
CORNERS = ("slow", "fast")


def main():
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")).resolve() / "flow"
    work.mkdir(parents=True, exist_ok=True)
    log = work / "flow.log"

    # Run the flow, printing its stages as they start
    print(f"$ flow/run.sh {work}", flush=True)
    with open(log, "w") as record:
        process = subprocess.Popen(["flow/run.sh", str(work)], cwd=ROOT, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            record.write(line)
            if PROGRESS.match(line):
                print("  " + line.rstrip(), flush=True)
        process.wait()
    if process.returncode != 0:
        sys.exit(f"the flow stopped with exit code {process.returncode}; see {log}")

    # Read the router's violations and the antenna check
    route = work / "logs" / "ihp-sg13g2" / "sequencer" / "base" / "5_2_route.json"
    if not route.is_file():
        sys.exit(f"missing {route}")
    metrics = json.loads(route.read_text())
    if "detailedroute__route__drc_errors" not in metrics:
        sys.exit(f"{route} holds no detailedroute__route__drc_errors")
    violations = int(metrics["detailedroute__route__drc_errors"])
    corners_log = (work / "corners.log").read_text() if (work / "corners.log").is_file() else ""
    antennas = re.findall(r"Found (\d+) net violations", corners_log)
    if len(antennas) != 1:
        sys.exit(f"no antenna check in {work / 'corners.log'}")
    violations += int(antennas[0])

    # Take the worst slack over both corners
    slacks = {}
    for corner in CORNERS:
        for kind in ("setup", "hold"):
            found = re.findall(rf"^corner {corner} {kind}_slack_ns (\S+)$", corners_log, re.M)
            if len(found) != 1:
                sys.exit(f"no {kind} slack for the {corner} corner in {work / 'corners.log'}")
            slacks[corner, kind] = float(found[0])
            print(f"{corner} corner {kind} slack {slacks[corner, kind]:.3f} ns")

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {min(slacks[corner, 'setup'] for corner in CORNERS):.3f}")
    print(f"hold_slack_ns = {min(slacks[corner, 'hold'] for corner in CORNERS):.3f}")


if __name__ == "__main__":
    main()
