"""AC response figures."""

import numpy as np

from .checks import as_trace, positive


def _response(freq, magnitude, reference_hz):
    freq, magnitude = as_trace(freq, magnitude, "freq", "magnitude")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise ValueError("freq must be positive and strictly ascending")
    if np.any(magnitude <= 0):
        raise ValueError("magnitude must be positive (linear, not dB)")
    reference_hz = positive(reference_hz, "reference_hz")
    if not freq[0] <= reference_hz <= freq[-1]:
        raise ValueError(
            f"reference {reference_hz:.4g} Hz lies outside the sweep {freq[0]:.4g} Hz to {freq[-1]:.4g} Hz"
        )
    log_freq = np.log10(freq)
    gain_db = 20.0 * np.log10(magnitude)
    reference_db = float(np.interp(np.log10(reference_hz), log_freq, gain_db))
    return freq, log_freq, gain_db, reference_db


def peaking_db(freq, magnitude, reference_hz=50e6):
    """Return the peak of a linear magnitude at and above reference_hz, in dB over its value there."""
    freq, _, gain_db, reference_db = _response(freq, magnitude, reference_hz)
    peak_db = float(np.max(gain_db[freq >= reference_hz]))
    return max(0.0, peak_db - reference_db)


def bandwidth_hz(freq, magnitude, reference_hz=10e6):
    """Return the first frequency above reference_hz where a linear magnitude is 3 dB below its value there."""
    freq, log_freq, gain_db, reference_db = _response(freq, magnitude, reference_hz)
    target_db = reference_db - 3.0

    # Walk the segments from the reference onwards
    start = int(np.searchsorted(freq, reference_hz, side="right"))
    previous_log = np.log10(reference_hz)
    previous_db = reference_db
    for index in range(start, freq.size):
        if gain_db[index] <= target_db:
            fraction = (previous_db - target_db) / (previous_db - gain_db[index])
            return float(10.0 ** (previous_log + fraction * (log_freq[index] - previous_log)))
        previous_log = log_freq[index]
        previous_db = gain_db[index]
    raise ValueError(f"magnitude never falls 3 dB below its value at {reference_hz:.4g} Hz")
