#!/usr/bin/env python3
"""Tester sequence on transistors at every locked corner, outside sign-off"""

import argparse
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "benches/testmode.toml"
CORNERS = ["typical", "slow_hot", "slow_cold", "fast_cold"]
EXPECTED = "0b11111000"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--out", default="build/testmode")
    arguments = parser.parse_args()
    out = ROOT / arguments.out

    # Run every corner through signoff sim
    print(f"running the tester sequence at {arguments.corners} on {arguments.jobs} cores into {out / 'runs'}", flush=True)
    result = subprocess.run(["signoff", "sim", CONFIG, "testmode", "--corner", arguments.corners,
                             "-j", str(arguments.jobs), "--out", str(out / "runs")], cwd=ROOT)

    # Collect each corner's signature, failures included
    lines = ["# gulrx tester sequence on transistors", "",
             f"`signoff sim {CONFIG} testmode` at each corner, with the gate-level sequencer. "
             f"The good die reads {EXPECTED} after its start bit.", "",
             "| Corner | Signature | Bits wrong | AGC_ACT at the end of codes 0 to 7 | VAGC at the end of codes 0 to 7 (V) |",
             "|---|---|---|---|---|"]
    failures = 0
    for corner in arguments.corners.split(","):
        log = out / "runs" / "spec" / "testmode" / corner / "post.log"
        text = log.read_text(errors="replace") if log.exists() else ""
        bits = re.search(r"^signature_bits = (0b[01]{8})", text, re.M)
        errors = re.search(r"^signature_errors = (\d+)", text, re.M)
        codes = re.findall(r"^code (\d): VAGC (\S+) V, AGC_ACT (\d)", text, re.M)
        if not bits or not errors:
            failures += 1
            lines.append(f"| {corner} | no signature, see {log.relative_to(ROOT)} | | | |")
            continue
        failures += int(errors[1]) > 0
        lines.append(f"| {corner} | {bits[1]} | {errors[1]} | {''.join(act for _, _, act in codes)} | "
                     f"{', '.join(vagc for _, vagc, _ in codes)} |")
    (out / "table.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines), flush=True)
    print(f"wrote {out / 'table.md'}: {failures} corners without the good signature", flush=True)
    return 1 if failures or result.returncode else 0


if __name__ == "__main__":
    sys.exit(main())
