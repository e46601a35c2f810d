"""PRBS7 stimulus."""

import math

from .checks import positive


def prbs7(count, seed):
    """Return count bits of the x^7 + x^6 + 1 sequence.

    The seed is the nonzero 7-bit register state. Its bits, most significant
    first, are the first seven bits out, and every later bit follows
    b[n] = b[n-7] xor b[n-6].
    """
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise ValueError(f"count must be a non-negative integer, got {count!r}")
    if isinstance(seed, bool) or not isinstance(seed, int) or not 0 < seed < 128:
        raise ValueError(f"seed must be a nonzero 7-bit integer, got {seed!r}")

    state = seed
    bits = []
    for _ in range(count):
        bits.append((state >> 6) & 1)
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | feedback) & 0x7F
    return bits


def pwl_points(bits, bit_ns, edge_ns, low, high, start_ns):
    """Return (time_s, value) points of an NRZ waveform carrying bits.

    Bit k occupies start_ns + k * bit_ns onwards. A change of level ramps
    linearly from the start of the bit over edge_ns / 0.8, which gives a
    10-90 % time of edge_ns. The waveform is held at low before start_ns and
    ends at the close of the last bit. Times are returned in seconds.
    """
    bit_ns = positive(bit_ns, "bit_ns")
    edge_ns = positive(edge_ns, "edge_ns")
    start_ns = float(start_ns)
    if not math.isfinite(start_ns) or start_ns < 0:
        raise ValueError(f"start_ns must be zero or positive, got {start_ns}")
    ramp_ns = edge_ns / 0.8
    if ramp_ns >= bit_ns:
        raise ValueError(f"edge {edge_ns} ns is too slow for a {bit_ns} ns bit")
    low = float(low)
    high = float(high)
    if not (math.isfinite(low) and math.isfinite(high)):
        raise ValueError("low and high must be finite")
    bits = list(bits)
    if not bits:
        raise ValueError("no bits given")

    # Collect the corners in ns
    corners = [(0.0, low)]
    level = low
    for index, bit in enumerate(bits):
        if bit not in (0, 1):
            raise ValueError(f"bit {index} is {bit!r}, not 0 or 1")
        target = high if bit else low
        if target == level:
            continue
        edge_start = start_ns + index * bit_ns
        if edge_start > corners[-1][0]:
            corners.append((edge_start, level))
        corners.append((edge_start + ramp_ns, target))
        level = target
    stop_ns = start_ns + len(bits) * bit_ns
    if stop_ns > corners[-1][0]:
        corners.append((stop_ns, level))

    # Round away the float noise of k * bit_ns before scaling to seconds
    return [(round(time, 9) * 1e-9, value) for time, value in corners]


def write_pwl_include(path, name, node_plus, node_minus, points, header_lines=()):
    """Write an ngspice PWL current source I<name> to an include file."""
    for label, text in (("name", name), ("node_plus", node_plus), ("node_minus", node_minus)):
        if not isinstance(text, str) or not text or any(c.isspace() for c in text):
            raise ValueError(f"{label} must be a non-empty word, got {text!r}")
    points = list(points)
    if len(points) < 2:
        raise ValueError("a PWL source needs at least two points")

    # Check the points before anything is written
    fields = []
    previous = None
    for time, value in points:
        time = float(time)
        value = float(value)
        if not (math.isfinite(time) and math.isfinite(value)):
            raise ValueError(f"point ({time}, {value}) is not finite")
        if previous is not None and time <= previous:
            raise ValueError(f"PWL time {time} does not follow {previous}")
        previous = time
        fields.append(f"{_plain(time)} {_plain(value)}")

    lines = []
    for text in header_lines:
        if "\n" in text or "\r" in text:
            raise ValueError(f"header line {text!r} holds a line break")
        lines.append(text if text.startswith("*") else f"* {text}")
    lines.append(f"I{name} {node_plus} {node_minus} PWL(")
    for first in range(0, len(fields), 4):
        lines.append("+ " + "  ".join(fields[first:first + 4]))
    lines.append("+ )")

    with open(path, "w", encoding="ascii") as handle:
        handle.write("\n".join(lines) + "\n")


def _plain(number):
    text = f"{number:.12g}"
    return "0" if text == "-0" else text
