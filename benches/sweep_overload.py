#!/usr/bin/env python3
"""Overload run with the peak gate stress of every transistor"""

import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from ngspice_run import run_deck
from stability import expand, nodes_and_model, subcircuits, top_level
from sweep_post import figures

DEVICE = re.compile(r"sg13_(lv|hv)_(nmos|pmos)$")
TOP = ("xdut", "gulrx", ["in", "outp", "outn", "iref", "tclk", "test_en", "tdo", "act", "vdd", "0", "vddh"])


def ports(line):
    """Return the port names of a .subckt line."""
    return [word.lower() for word in line.split()[2:] if "=" not in word]


def devices(lines):
    """Return (path, kind, drain, gate, source) of every kit MOS device under the top instance."""
    blocks = subcircuits(lines)
    found = []
    stack = [(TOP[0], TOP[1], dict(zip(ports(lines[blocks[TOP[1]][0]]), TOP[2])))]
    for _ in range(10000):
        if not stack:
            break
        path, name, nets = stack.pop()
        start, end = blocks[name]
        local = lambda net: nets.get(net.lower(), f"{path}.{net.lower()}")
        for line in lines[start + 1:end]:
            if line[:1].lower() != "x":
                continue
            nodes, model = nodes_and_model(line)
            instance = f"{path}.{line.split()[0].lower()}"
            if DEVICE.match(model):
                drain, gate, source = (local(node) for node in nodes[:3])
                found.append((instance, DEVICE.match(model)[1], drain, gate, source))
            elif model in blocks:
                stack.append((instance, model, dict(zip(ports(lines[blocks[model][0]]), map(local, nodes)))))
    return found


def vector(net):
    return "0" if net == "0" else f"v({net})"


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    netlist = expand(os.environ["SIGNOFF_NETLIST"])
    top = top_level()
    stdcells = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    included = [line for entry in top for line in (expand(entry.split()[1]) if entry.startswith(".include ") else [entry])]
    found = [device for device in devices(netlist + included + expand(stdcells)) if device[0].startswith("xdut.xrx.")]
    print(f"sweep_overload: {len(found)} transistors to watch", file=sys.stderr)

    # Add a peak of Vgs and Vgd for each device after the transient, before linearize starts a new plot
    watch = []
    for index, (path, kind, drain, gate, source) in enumerate(found):
        for label, other in (("gs", source), ("gd", drain)):
            expression = f"{vector(gate)} - {vector(other)}"
            watch += [f"let hi = vecmax({expression})", f"let lo = vecmin({expression})",
                      f"echo STRESS {path} {kind} {label} $&hi $&lo"]

    # Compose the deck from the template
    deck = []
    for line in (ROOT / "benches" / "sweep_overload.sp").read_text().splitlines():
        match = re.match(r"\.include\s+(\S+)", line)
        if match and match[1].endswith("gulrx.spice"):
            deck += [f".include {os.environ['SIGNOFF_HEADER']}"] + netlist + top
        elif match:
            deck.append(f".include {(ROOT / 'benches' / os.path.expandvars(match[1])).resolve()}")
        elif line.startswith("tran "):
            deck += [line] + watch
        else:
            deck.append(line)
    (folder / "run.sp").write_text("\n".join(deck) + "\n")

    # Run it and judge the log
    text = run_deck(folder, "sweep_overload")
    for line in text.splitlines():
        if re.match(r"(in_peak_v|in_low_v|vagc_peak_v)\s*=", line):
            print(line.split(" at=")[0].split(" from=")[0])

    # Report the worst stress of each device kind
    stress = [line.split() for line in text.splitlines() if line.startswith("STRESS ")]
    if len(stress) != 2 * len(found):
        raise SystemExit(f"sweep_overload: {len(stress)} stress lines for {len(found)} devices")
    for kind in ("lv", "hv"):
        rows = [(max(abs(float(hi)), abs(float(lo))), path, label) for _, path, k, label, hi, lo in stress if k == kind]
        if rows:
            peak, path, label = max(rows)
            print(f"gate_peak_{kind}_v = {peak:.4f}")
            print(f"worst {kind} gate: {path} V{label[0]}{label[1]} {peak:.3f} V", file=sys.stderr)
    with open(folder / "stress.txt", "w") as handle:
        handle.writelines(" ".join(row[1:]) + "\n" for row in stress)
    figures(folder, 0.0)


if __name__ == "__main__":
    main()
