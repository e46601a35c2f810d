#!/usr/bin/env python3
"""Stability bench with a double-injection probe at each input device"""

import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from ngspice_run import run_deck
from stability_post import figures

# Gate net and drain net suffix of the main and replica input devices
SIDES = {"main": ("in", "di1"), "replica": ("rin", "di2")}
TOP_PATH = "xdut.xrx"


def expand(path, seen=None):
    """Return the lines of a netlist with its .include files read in."""
    seen = seen or set()
    path = pathlib.Path(path).resolve()
    if path in seen:
        return []
    seen.add(path)
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"\s*\.include\s+\"?([^\"\s]+)\"?", line, re.I)
        if match:
            lines += expand(path.parent / os.path.expandvars(match[1]), seen)
        else:
            lines.append(line)
    return lines


def subcircuits(lines):
    """Map each subcircuit name to the index range of its body."""
    blocks, name, start = {}, None, 0
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            name, start = words[1].lower(), index
        elif words and words[0].lower() == ".ends" and name:
            blocks[name] = (start, index)
            name = None
    return blocks


def nodes_and_model(line):
    """Return the node list and model of an X line, the model being the last word without '='."""
    words = [word for word in line.split() if "=" not in word]
    return words[1:-1], words[-1].lower()


def insert_probes(lines):
    """Cut each input device's gate from its net and put a probe source and injector there."""
    blocks = subcircuits(lines)
    count, owners = {}, set()
    for name, (start, end) in blocks.items():
        for index in range(start + 1, end):
            line = lines[index]
            if not line[:1].lower() == "x":
                continue
            nodes, model = nodes_and_model(line)
            if model != "sg13_lv_nmos" or len(nodes) != 4:
                continue
            drain, gate, source, _ = (node.lower() for node in nodes)

            # Extraction may give a finger with drain and source swapped
            if drain == "vss":
                drain, source = source, drain
            for side, (gate_net, drain_end) in SIDES.items():
                if gate == gate_net and source == "vss" and re.search(rf"(^|[._]){drain_end}$", drain):
                    words = line.split()
                    words[2] = f"{side}_probe"
                    lines[index] = " ".join(words)
                    owners.add(name)
                    count[side] = count.get(side, 0) + 1
    if set(count) != set(SIDES) or len(owners) != 1:
        raise RuntimeError(f"input devices found for {sorted(count)} in {sorted(owners)}, not both in one subcircuit")
    print(f"stability: probe cuts {count['main']} main and {count['replica']} replica input device gates", file=sys.stderr)

    # Add the sources just above the .ends of that subcircuit
    (owner,) = owners
    end = blocks[owner][1]
    for side, (gate_net, _) in SIDES.items():
        lines[end:end] = [f"vtian_{side} {side}_probe {gate_net} dc 0 ac 0",
                          f"itian_{side} 0 {gate_net} dc 0 ac 0"]
    return owner


def instance_path(lines, target):
    """Return the instance path from the receiver down to a subcircuit."""
    blocks = subcircuits(lines)
    children = {}
    for name, (start, end) in blocks.items():
        for line in lines[start + 1:end]:
            if line[:1].lower() == "x":
                _, model = nodes_and_model(line)
                children.setdefault(name, []).append((line.split()[0].lower(), model))
    queue = [("receiver", TOP_PATH)]
    for _ in range(100):
        if not queue:
            break
        name, path = queue.pop(0)
        if name == target:
            return path
        queue += [(child, f"{path}.{instance}") for instance, child in children.get(name, []) if child in blocks]
    raise RuntimeError(f"no instance path from the receiver to {target}")


def top_level(name="gulrx.spice"):
    """Return the hand-written top level without the cells that signoff gives, other includes made absolute."""
    lines = []
    for line in (ROOT / "spice" / name).read_text().splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line)
        if match and "build/netlist/" in match[1]:
            continue
        if match:
            target = (ROOT / "spice" / match[1]).resolve()
            lines += top_level(target.name) if target.parent == ROOT / "spice" else [f".include {target}"]
            continue
        lines.append(line)
    return lines


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    netlist = expand(os.environ["SIGNOFF_NETLIST"])
    top = top_level()

    # Put the probes into the cells and find their instance paths
    print("stability: inserting the double-injection probes", file=sys.stderr)
    owner = insert_probes(netlist)
    (folder / "probed.spice").write_text("\n".join(netlist) + "\n")
    settings = [f"set tian_path = {instance_path(netlist + top, owner)}"]

    # Compose the deck from the template
    deck = []
    for line in (ROOT / "benches" / "stability.sp").read_text().splitlines():
        match = re.match(r"\.include\s+(\S+)", line)
        if match and match[1].endswith("gulrx.spice"):
            deck += [f".include {os.environ['SIGNOFF_HEADER']}", f".include {folder / 'probed.spice'}"] + top
        elif match:
            deck.append(f".include {(ROOT / 'benches' / os.path.expandvars(match[1])).resolve()}")
        else:
            deck.append(line)
            if line.strip() == ".control":
                deck += settings
    (folder / "run.sp").write_text("\n".join(deck) + "\n")

    # Run it and judge the log
    run_deck(folder, "stability")
    figures(folder)


if __name__ == "__main__":
    main()
