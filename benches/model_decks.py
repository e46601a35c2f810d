"""Deck composition and ngspice runs for the model bench"""

import os
import pathlib
import re
import subprocess
from time import sleep

from ngspice_run import write_spiceinit

ROOT = pathlib.Path(__file__).resolve().parent.parent
FAILURE = re.compile(r"^\s*Error|simulation\(s\) aborted|Timestep too small|doAnalyses: .*failed|no such vector", re.M | re.I)
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def receiver():
    """Return the analog receiver's subcircuit from the top level, which signoff's cells complete."""
    lines, inside = [], False
    for line in (ROOT / "spice" / "gulrx.spice").read_text().splitlines():
        words = line.lower().split()
        if words[:2] == [".subckt", "receiver"]:
            inside = True
        if inside:
            lines.append(line)
        if inside and words[:1] == [".ends"]:
            return lines
    raise RuntimeError("spice/gulrx.spice holds no complete receiver subcircuit")


def branch_node(netlist_text):
    """Return the receiver path of the main shunt branch's inner node, extracted or schematic."""
    if re.search(r"\bxbranch_m1\b", netlist_text, re.I):
        return "xdut.xcore.xbranch_m1"
    return "xdut.xcore.xbranch.m1"


def compose(template, folder, replacements):
    """Write a deck from a template under model/, with the sign-off header, netlist and top level."""
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    stdcells = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    deck = []
    for line in (ROOT / "model" / template).read_text().splitlines():
        match = re.match(r"\.include\s+(\S+)", line)
        if match and match[1].endswith("gulrx.spice"):
            deck += [f".include {header}", f".include {netlist}"] + receiver() + [f".include {stdcells}"]
        elif match:
            deck.append(f".include {(ROOT / 'model' / os.path.expandvars(match[1])).resolve()}")
        else:
            for key, value in replacements.items():
                line = line.replace(f"@{key}@", str(value))
            deck.append(line)
    leftover = [line for line in deck if re.search(r"@[A-Z_]+@", line)]
    if leftover:
        raise RuntimeError(f"{template}: unfilled fields in {leftover[0]!r}")
    path = pathlib.Path(folder) / template
    path.write_text("\n".join(deck) + "\n")
    return path


def start(deck):
    """Start ngspice on a deck in its own folder, with its log beside it."""
    deck = pathlib.Path(deck)
    log = open(deck.with_suffix(".log"), "w")
    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=log, stderr=subprocess.STDOUT)
    return process, log


def finish(deck, process, log):
    """Wait for a run, check its log and return the figures that it echoed."""
    code = process.wait()
    log.close()
    text = pathlib.Path(deck).with_suffix(".log").read_text()
    if code != 0 or FAILURE.search(text):
        raise RuntimeError(f"ngspice failed on {pathlib.Path(deck).name}:\n{text[-3000:]}")
    return {name: float(value) for name, value in FIGURE.findall(text)}


class Runs:
    """ngspice runs started in order, at most jobs at once."""

    def __init__(self, decks, jobs):
        self.waiting, self.running, self.results, self.jobs = list(decks), {}, {}, jobs
        self.fill()

    def fill(self):
        while self.waiting and len(self.running) < self.jobs:
            deck = self.waiting.pop(0)
            self.running[deck] = start(deck)

    def wait(self, deck):
        while deck not in self.results:
            done = [each for each, (process, _) in self.running.items() if process.poll() is not None]
            for each in done:
                self.results[each] = finish(each, *self.running.pop(each))
            self.fill()
            if not done:
                sleep(0.5)
        return self.results[deck]

    def wait_all(self):
        for deck in list(self.running) + self.waiting:
            self.wait(deck)

    def stop(self):
        self.waiting = []
        for process, log in self.running.values():
            process.kill()
            process.wait()
            log.close()
        self.running = {}
