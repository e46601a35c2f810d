#!/usr/bin/env python3
"""Results table for the README from a sign-off run"""

import csv
import pathlib
import re
import sys

LIMITS = pathlib.Path(__file__).resolve().parent.parent / "signoff"


def rows(config):
    """Return (name, about, min, max, unit, stretch) of every row, in the order of the files."""
    found = []
    for path in (LIMITS / "gulrx.limits.toml", LIMITS / config):
        for block in re.split(r"\n(?=\[)", path.read_text()):
            if not block.startswith("[[spec]]"):
                continue
            fields = dict(re.findall(r'^(\w+) = "?([^"\n]*)"?$', block, re.M))
            found.append(fields)
    return found


def source_label(config):
    """Name what a run simulated: the models configuration takes the core from its extraction."""
    text = (LIMITS / config).read_text()
    drawn = re.findall(r'^\[\[cell\]\]\nname = "(\w+)"\nlayout = ', text, re.M)
    return f"extracted {', '.join(drawn)}, schematic rest" if drawn else None


# Rows whose bench judges logic or the model rather than the receiver's transistors
OWN_SOURCES = {
    "logic_bench": "RTL and kit-cell netlist in Icarus, around the model",
    "logic_reset": "RTL and kit-cell netlist in Icarus",
    "flow_violations": "OpenROAD flow, routed sequencer",
    "flow_setup": "OpenROAD flow, routed sequencer",
    "flow_hold": "OpenROAD flow, routed sequencer",
    "model_agreement": "model against extracted core, schematic rest",
    "model_vagc": "model against extracted core, schematic rest",
    "model_settling": "model against extracted core, schematic rest",
    "model_vagc_test": "model against extracted core, schematic rest",
}


def source_of(record, label):
    """Name the source of one figure of the run."""
    if record["row"] in OWN_SOURCES:
        return OWN_SOURCES[record["row"]]
    if label and record["netlist"] in ("schematic", "configured"):
        return label
    return record["netlist"]


def main(run_folder, config="gulrx.toml"):
    label = source_label(config)
    values = {}
    with open(pathlib.Path(run_folder) / "values.csv") as handle:
        for record in csv.DictReader(handle):
            record["netlist"] = source_of(record, label)
            values.setdefault(record["row"], []).append(record)

    print("| Row | Limit | Worst | Corner | Source |")
    print("|---|---|---|---|---|")
    for fields in rows(config):
        name = fields["name"]
        limit = " and ".join(f"{word} {fields[key]}" for key, word in (("min", "at least"), ("max", "at most")) if key in fields)
        unit = fields.get("unit", "")
        records = [record for record in values.get(name, []) if record["value"] not in ("", None)]
        if not records:
            print(f"| {name} | {limit} {unit} | not measured | | |")
            continue
        worst = min(records, key=lambda record: float(record["value"])) if "max" not in fields else max(records, key=lambda record: float(record["value"]))
        if "min" in fields and "max" in fields:
            low = min(records, key=lambda record: float(record["value"]))
            print(f"| {name} | {limit} {unit} | {float(low['value']):.4g} to {float(worst['value']):.4g} {unit} | {low['where']}, {worst['where']} | {worst['netlist']} |")
            continue
        stretch = " (stretch)" if fields.get("stretch") == "true" else ""
        print(f"| {name}{stretch} | {limit} {unit} | {float(worst['value']):.4g} {unit} | {worst['where']} | {worst['netlist']} |")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/gulrx/spec")
