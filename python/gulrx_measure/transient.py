"""Transient timing figures."""

import numpy as np

from .checks import as_trace, positive


def settling_time(time, values, tolerance, final_start):
    """Return the time after which values stay within tolerance of their final value.

    The final value is the mean over time >= final_start. The result is the
    interpolated instant at which the last excursion re-enters the band, or
    the first time point if the trace never leaves it. A trace that still
    leaves the band after final_start has not settled and raises ValueError.
    """
    time, values = as_trace(time, values, "time", "values")
    tolerance = positive(tolerance, "tolerance")
    tail = time >= final_start
    if not np.any(tail):
        raise ValueError(f"no points at or after final_start {final_start:.4g} s")
    final = float(np.mean(values[tail]))
    error = np.abs(values - final)
    outside = error > tolerance
    if np.any(outside & tail):
        worst = float(np.max(error[tail]))
        raise ValueError(f"not settled: {worst:.4g} off the final value {final:.4g} after final_start")
    if not np.any(outside):
        return float(time[0])

    # Interpolate the re-entry into the band
    last = int(np.flatnonzero(outside)[-1])
    fraction = (error[last] - tolerance) / (error[last] - error[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]))


def first_crossing(time, values, level, rising=True):
    """Return the interpolated time at which values first cross level."""
    time, values = as_trace(time, values, "time", "values")
    level = float(level)
    if not np.isfinite(level):
        raise ValueError("level must be finite")
    if rising:
        hits = np.flatnonzero((values[:-1] < level) & (values[1:] >= level))
    else:
        hits = np.flatnonzero((values[:-1] > level) & (values[1:] <= level))
    if hits.size == 0:
        direction = "rising" if rising else "falling"
        raise ValueError(f"no {direction} crossing of {level:.4g}")
    index = int(hits[0])
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))
