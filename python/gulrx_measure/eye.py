"""Eye and swing measurement."""

import math
from dataclasses import dataclass

import numpy as np

from .checks import as_trace, positive

DELAY_STEPS_PER_BIT = 64
MIN_EYE_BITS = 16


@dataclass(frozen=True)
class EyeResult:
    eye_height_pct: float
    swing: float
    one_level: float
    zero_level: float
    mean_level: float
    lowest_one: float
    highest_zero: float
    delay_s: float
    samples: int


def eye(time, volts, bits, bit_s, first_bit_s, window_start_s, window_stop_s, max_delay_bits=2.0):
    """Measure the eye of a differential output about the 0 V threshold.

    bits[k] is the bit carried by the input from first_bit_s + k * bit_s, and
    it is sampled at first_bit_s + k * bit_s + delay. The delay is stepped
    from 0 to max_delay_bits in 1/64 of a bit, and the delay with the largest
    eye height is returned. Only bits whose samples stay inside the window at
    every delay are used, so each delay is scored on the same bits.
    """
    time, volts = as_trace(time, volts, "time", "volts")
    bit_s = positive(bit_s, "bit_s")
    first_bit_s = float(first_bit_s)
    window_start_s = float(window_start_s)
    window_stop_s = float(window_stop_s)
    if not all(math.isfinite(value) for value in (first_bit_s, window_start_s, window_stop_s)):
        raise ValueError("first_bit_s and the window must be finite")
    if window_start_s < time[0] or window_stop_s > time[-1]:
        raise ValueError(
            f"window {window_start_s:.4g} s to {window_stop_s:.4g} s lies outside "
            f"the record {time[0]:.4g} s to {time[-1]:.4g} s"
        )
    levels = np.asarray(bits)
    if levels.ndim != 1 or levels.size == 0 or not np.all((levels == 0) | (levels == 1)):
        raise ValueError("bits must be a non-empty sequence of 0 and 1")

    # Select the bits sampled inside the window
    positive(max_delay_bits, "max_delay_bits")
    steps = int(round(max_delay_bits * DELAY_STEPS_PER_BIT))
    delays = np.arange(steps + 1) * (bit_s / DELAY_STEPS_PER_BIT)
    bit_starts = first_bit_s + np.arange(levels.size) * bit_s
    inside = (bit_starts >= window_start_s) & (bit_starts + delays[-1] <= window_stop_s)
    if np.count_nonzero(inside) < MIN_EYE_BITS:
        raise ValueError(f"the window holds fewer than {MIN_EYE_BITS} bits")
    bit_starts = bit_starts[inside]
    ones = levels[inside] == 1
    if np.all(ones) or not np.any(ones):
        raise ValueError("the window must contain both ones and zeros")

    # Score every delay step
    results = [_score(np.interp(bit_starts + delay, time, volts), ones, delay) for delay in delays]

    # Skip delays that sample a neighbouring bit, which show a small swing, and a
    # dead output, which shows only rounding noise
    floor = 1e-6 * float(np.max(np.abs(volts)))
    largest = max(abs(result.swing) for result in results)
    aligned = [result.swing > floor and result.swing >= 0.5 * largest for result in results]
    valid = [index for index, flag in enumerate(aligned) if flag]
    if not valid:
        raise ValueError("swing is not positive at any delay, so the output is inverted or dead")
    best = max(results[index].eye_height_pct for index in valid)
    tolerance = 1e-9 * max(1.0, abs(best))
    first = next(index for index in valid if results[index].eye_height_pct >= best - tolerance)

    # Take the middle of a flat top, because an ideal eye is equally open over a range of delays
    last = first
    while last + 1 < len(results) and aligned[last + 1] \
            and results[last + 1].eye_height_pct >= best - tolerance:
        last += 1
    return results[(first + last) // 2]


def _score(samples, ones, delay):
    one_samples = samples[ones]
    zero_samples = samples[~ones]
    one_level = float(np.mean(one_samples))
    zero_level = float(np.mean(zero_samples))
    swing = one_level - zero_level
    lowest_one = float(np.min(one_samples))
    highest_zero = float(np.max(zero_samples))
    if swing > 0:
        height = 100.0 * 2.0 * min(lowest_one, -highest_zero) / swing
    else:
        height = -math.inf
    return EyeResult(
        eye_height_pct=height,
        swing=swing,
        one_level=one_level,
        zero_level=zero_level,
        mean_level=float(np.mean(samples)),
        lowest_one=lowest_one,
        highest_zero=highest_zero,
        delay_s=float(delay),
        samples=int(samples.size),
    )


def swing_span_db(swing_a, swing_b):
    """Return 20 log10 of the larger over the smaller of two swings."""
    swing_a = positive(swing_a, "swing_a")
    swing_b = positive(swing_b, "swing_b")
    return 20.0 * math.log10(max(swing_a, swing_b) / min(swing_a, swing_b))
