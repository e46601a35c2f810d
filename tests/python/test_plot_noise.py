"""Noise band rms of the datasheet plot"""

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

from plot_noise import band_rms


def grid():
    return np.linspace(10e6, 1e9, 991)


def test_flat_density_is_its_own_rms():
    freq = grid()
    assert band_rms(freq, np.full(freq.size, 5.0), 10e6, 700e6) == pytest.approx(5.0)


def test_rms_takes_only_the_band():
    freq = grid()
    density = np.where(freq <= 700e6, 3.0, 100.0)
    density[freq <= 10e6] = 4.0
    expected = np.sqrt((16.0 + 690 * 9.0) / 691)
    assert band_rms(freq, density, 10e6, 700e6) == pytest.approx(expected)


def test_rms_of_a_ramp_in_squares():
    freq = grid()
    density = np.sqrt(freq / 1e6)
    assert band_rms(freq, density, 10e6, 700e6) == pytest.approx(np.sqrt(355.0))


def test_uneven_grid_is_refused():
    freq = np.logspace(7, 9, 201)
    with pytest.raises(ValueError, match="evenly spaced"):
        band_rms(freq, np.ones(freq.size), 10e6, 700e6)


def test_empty_band_is_refused():
    freq = grid()
    with pytest.raises(ValueError, match="fewer than two points"):
        band_rms(freq, np.ones(freq.size), 2e9, 3e9)
