"""AC figure tests."""

import numpy as np
import pytest

from gulrx_measure import bandwidth_hz, peaking_db

F0_HZ = 1e9


def two_pole(freq, quality):
    ratio = freq / F0_HZ
    return 1.0 / np.sqrt((1.0 - ratio**2) ** 2 + (ratio / quality) ** 2)


def sweep(points_per_decade=200):
    return np.logspace(6, 11, 5 * points_per_decade + 1)


def test_peaking_of_two_pole():
    freq = sweep(400)
    quality = 1.5
    peak = quality / np.sqrt(1.0 - 1.0 / (4.0 * quality**2))
    expected = 20.0 * np.log10(peak / two_pole(50e6, quality))
    assert expected == pytest.approx(4.016, abs=0.001)
    assert peaking_db(freq, two_pole(freq, quality)) == pytest.approx(expected, abs=0.002)


def test_peaking_is_zero_without_a_peak():
    freq = sweep()
    assert peaking_db(freq, two_pole(freq, 0.5)) == 0.0


def test_peaking_takes_the_larger_bump_in_either_order():
    freq = sweep()
    log_freq = np.log10(freq)

    def bumps(first_db, second_db):
        gain_db = first_db * np.exp(-((log_freq - 8.0) / 0.1) ** 2) + second_db * np.exp(-((log_freq - 9.0) / 0.1) ** 2)
        return 10.0 ** (gain_db / 20.0)

    assert peaking_db(freq, bumps(2.0, 1.0)) == pytest.approx(2.0, abs=1e-3)
    assert peaking_db(freq, bumps(1.0, 2.0)) == pytest.approx(2.0, abs=1e-3)


def test_peaking_ignores_gain_below_the_reference():
    freq = sweep()
    gain_db = 5.0 * np.exp(-((np.log10(freq) - np.log10(20e6)) / 0.05) ** 2)
    assert peaking_db(freq, 10.0 ** (gain_db / 20.0)) < 1e-6
    assert peaking_db(freq, 10.0 ** (gain_db / 20.0), reference_hz=1e6) == pytest.approx(5.0, abs=0.005)


@pytest.mark.parametrize("quality", [0.5, 2**-0.5, 1.2])
def test_bandwidth_of_two_pole(quality):
    freq = sweep(50)
    reference = two_pole(10e6, quality)

    # Solve |H|^2 = reference^2 / 2 for the squared frequency ratio
    target = 1.0 / (reference**2 / 10 ** 0.3)
    roots = np.roots([1.0, 1.0 / quality**2 - 2.0, 1.0 - target])
    ratio_squared = max(root.real for root in roots if abs(root.imag) < 1e-12 and root.real > 0)
    expected = F0_HZ * np.sqrt(ratio_squared)
    assert bandwidth_hz(freq, two_pole(freq, quality)) == pytest.approx(expected, rel=2e-3)


def test_bandwidth_of_butterworth_is_f0():
    freq = sweep(50)
    assert bandwidth_hz(freq, two_pole(freq, 2**-0.5)) == pytest.approx(F0_HZ, rel=2e-3)


def test_bandwidth_and_peaking_reject_bad_sweeps():
    freq = sweep()
    magnitude = two_pole(freq, 0.7)
    with pytest.raises(ValueError, match="never falls"):
        bandwidth_hz(freq[freq < 5e8], magnitude[freq < 5e8])
    with pytest.raises(ValueError, match="outside"):
        bandwidth_hz(freq[freq > 2e7], magnitude[freq > 2e7])
    with pytest.raises(ValueError, match="outside"):
        peaking_db(freq, magnitude, reference_hz=1e12)
    with pytest.raises(ValueError):
        peaking_db(freq, -magnitude)
    with pytest.raises(ValueError, match="complex"):
        peaking_db(freq, magnitude * (1 + 1j))
    with pytest.raises(ValueError):
        bandwidth_hz(freq[::-1], magnitude[::-1])
    broken = magnitude.copy()
    broken[10] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        bandwidth_hz(freq, broken)
