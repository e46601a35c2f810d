#!/usr/bin/env python3
"""Headroom table from a sign-off run"""

import pathlib
import re
import sys

CORNERS = ["typical", "slow_hot", "slow_cold", "fast_cold"]
ROWS = [
    ("in_level_v", "TIA input and output level in the dark", "V", 1, 3),
    ("cascode_margin_idle_mv", "input device Vds over Vdsat, dark", "mV", 1, 0),
    ("cascode_margin_full_mv", "input device Vds over Vdsat, 600 uA DC", "mV", 1, 0),
    ("cascode_vds_idle_mv", "cascode Vds, dark", "mV", 1, 0),
    ("bleed_vsd_mv", "bleed source Vsd, TIA_OUT at its lowest", "mV", 1, 0),
    ("tail_idle_mv", "post-amplifier tail, dark", "mV", 1, 0),
    ("tail_full_mv", "post-amplifier tail, 600 uA DC", "mV", 1, 0),
    ("vagc_idle_v", "VAGC in the dark (floor)", "V", 1, 3),
    ("vagc_full_v", "VAGC at 600 uA DC", "V", 1, 3),
    ("clamp_margin_mv", "VAGC clamp over VAGC at 600 uA DC", "mV", 1, 0),
    ("vlev_error_mv", "VLEV against the replica output", "mV", 1, 1),
]


def main(folder):
    folder = pathlib.Path(folder)
    values = {}
    for corner in CORNERS:
        text = (folder / corner / "run.log").read_text()
        values[corner] = {name: float(number) for name, number in re.findall(r"^(\w+) += (\S+)", text, re.M)}

    # Print an RST list table
    print(".. list-table::\n   :header-rows: 1\n")
    print("   * - Quantity\n     - Unit\n" + "".join(f"     - {corner}\n" for corner in CORNERS), end="")
    for name, label, unit, scale, digits in ROWS:
        cells = []
        for corner in CORNERS:
            if name not in values[corner]:
                raise ValueError(f"{name} missing at {corner}")
            cells.append(f"{values[corner][name] * scale:.{digits}f}")
        print(f"   * - {label}\n     - {unit}\n" + "".join(f"     - {cell}\n" for cell in cells), end="")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/gulrx/spec/headroom")
