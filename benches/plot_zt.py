#!/usr/bin/env python3
"""Transimpedance against frequency at each AGC state"""

import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from gulrx_measure import read_wrdata


def main(folder, path):
    folder = pathlib.Path(folder)
    levels = {int(index): float(value) for index, value in
              re.findall(r"^state_ua_(\d+) = (\S+)", (folder / "run.log").read_text(), re.M)}
    if not levels:
        raise ValueError(f"no AGC states in {folder}/run.log")

    # Import matplotlib here so that a missing package fails this plot alone
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    figure = Figure(figsize=(6, 4), dpi=100)
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    for index in sorted(levels):
        data = read_wrdata(folder / f"peaking_{index}", ["zmag"])
        axes.semilogx(data["frequency"], 20 * np.log10(data["zmag"]), linewidth=0.9, label=f"{levels[index]:g} uA")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("transimpedance (dBOhm)")
    axes.set_title("gulrx typical, schematic, AGC states 0 to 600 uA DC")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=6, ncol=3)
    figure.tight_layout()
    figure.savefig(path, dpi=100, format="png")
    print(f"wrote {path}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
