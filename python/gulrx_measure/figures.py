"""Worst-case selection."""

import math
import numbers

WORST_DIRECTION = {
    "eye_height_pct": "lowest",
    "swing": "lowest",
    "bandwidth_hz": "lowest",
    "peaking_db": "highest",
    "swing_span_db": "highest",
    "settling_s": "highest",
    "delay_s": "highest",
}


def worst(values, key):
    """Return (label, value) of the worst entry for the figure named key.

    values maps a label (a corner, for example) to a number, to a mapping
    that holds key, or to an object with an attribute key. A sequence is
    accepted as well and is labelled by position. Which end is worst is
    given by WORST_DIRECTION.
    """
    if key not in WORST_DIRECTION:
        raise ValueError(f"no worst direction is known for {key!r}")
    items = list(values.items()) if hasattr(values, "items") else list(enumerate(values))
    if not items:
        raise ValueError(f"no values given for {key}")

    # Extract every figure
    figures = []
    for label, entry in items:
        if isinstance(entry, numbers.Real) and not isinstance(entry, bool):
            number = float(entry)
        elif hasattr(entry, "keys"):
            if key not in entry:
                raise ValueError(f"{label} has no {key}")
            number = float(entry[key])
        elif hasattr(entry, key):
            number = float(getattr(entry, key))
        else:
            raise ValueError(f"{label} has no {key}")
        if math.isnan(number):
            raise ValueError(f"{key} of {label} is NaN")
        figures.append((label, number))

    pick = min if WORST_DIRECTION[key] == "lowest" else max
    return pick(figures, key=lambda pair: pair[1])
