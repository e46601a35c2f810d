"""Eye and swing tests."""

import struct

import numpy as np
import pytest

from gulrx_measure import eye, plot_eye, prbs7, swing_span_db

BIT_S = 0.8e-9
RAMP_S = 0.125e-9
FIRST_BIT_S = 2e-9
DELAY_S = 0.3e-9


def nrz(levels, lag_s, step_s=5e-12):
    # Ramp linearly into each bit level from the bit boundary plus lag_s
    corner_time = [0.0]
    corner_value = [levels[0]]
    for index, level in enumerate(levels):
        start = FIRST_BIT_S + index * BIT_S + lag_s
        corner_time += [start, start + RAMP_S]
        corner_value += [corner_value[-1], level]
    stop = FIRST_BIT_S + len(levels) * BIT_S + lag_s
    time = np.arange(0.0, stop, step_s)
    return time, np.interp(time, corner_time, corner_value)


@pytest.fixture(scope="module")
def bits():
    return prbs7(400, 0x7F)


def test_eye_of_offset_nrz(bits):
    levels = [0.3 if bit else -0.1 for bit in bits]
    time, volts = nrz(levels, DELAY_S)
    result = eye(time, volts, bits, BIT_S, FIRST_BIT_S, 20e-9, 300e-9)
    assert result.swing == pytest.approx(0.4, rel=1e-6)
    assert result.one_level == pytest.approx(0.3, rel=1e-6)
    assert result.zero_level == pytest.approx(-0.1, rel=1e-6)
    assert result.eye_height_pct == pytest.approx(50.0, abs=0.1)
    assert result.lowest_one == pytest.approx(0.3, rel=1e-6)
    assert result.highest_zero == pytest.approx(-0.1, rel=1e-6)

    # Check that the flat top is sampled at its middle
    centre = DELAY_S + (BIT_S + RAMP_S) / 2
    assert result.delay_s == pytest.approx(centre, abs=BIT_S / 64)

    # Check the count and mean against the bits from 20 ns to 300 ns less two bits
    selected = np.array(bits[23:371])
    assert result.samples == selected.size
    assert result.mean_level == pytest.approx(np.mean(np.where(selected == 1, 0.3, -0.1)), rel=1e-6)


def test_eye_goes_negative_when_a_zero_crosses_the_threshold(bits):
    levels = [0.2 if bit else -0.2 for bit in bits]
    victim = next(index for index in range(60, len(bits)) if bits[index] == 0)
    levels[victim] = 0.05
    time, volts = nrz(levels, DELAY_S)
    result = eye(time, volts, bits, BIT_S, FIRST_BIT_S, 20e-9, 300e-9)
    assert result.highest_zero == pytest.approx(0.05, rel=1e-3)
    assert result.eye_height_pct < 0
    assert result.eye_height_pct == pytest.approx(-100 * 2 * 0.05 / result.swing, rel=1e-3)


def test_eye_with_intersymbol_interference(bits):
    levels = [(0.15 if previous == 0 else 0.25) if bit else -0.25 for previous, bit in zip([1] + bits, bits)]
    time, volts = nrz(levels, 0.9 * BIT_S)
    result = eye(time, volts, bits, BIT_S, FIRST_BIT_S, 20e-9, 300e-9)
    assert result.lowest_one == pytest.approx(0.15, rel=1e-6)
    assert result.eye_height_pct == pytest.approx(100 * 2 * 0.15 / result.swing, rel=1e-6)
    assert 0.4 < result.swing < 0.5
    assert result.delay_s == pytest.approx(0.9 * BIT_S + (BIT_S + RAMP_S) / 2, abs=BIT_S / 64)


def test_eye_rejects_inverted_and_dead_output(bits):
    levels = [0.3 if bit else -0.1 for bit in bits]
    time, volts = nrz(levels, DELAY_S)
    with pytest.raises(ValueError, match="inverted"):
        eye(time, -volts, bits, BIT_S, FIRST_BIT_S, 20e-9, 300e-9)
    with pytest.raises(ValueError):
        eye(time, np.full_like(volts, 0.1), bits, BIT_S, FIRST_BIT_S, 20e-9, 300e-9)


def test_eye_rejects_bad_windows_and_data(bits):
    levels = [0.3 if bit else -0.1 for bit in bits]
    time, volts = nrz(levels, DELAY_S)
    with pytest.raises(ValueError, match="fewer than 16"):
        eye(time, volts, bits, BIT_S, FIRST_BIT_S, 20e-9, 20e-9 + 15 * BIT_S)
    with pytest.raises(ValueError):
        eye(time, volts, bits, BIT_S, FIRST_BIT_S, 20e-9, 1e-6)
    with pytest.raises(ValueError, match="ones and zeros"):
        eye(time, volts, [1] * len(bits), BIT_S, FIRST_BIT_S, 20e-9, 300e-9)
    broken = volts.copy()
    broken[1000] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        eye(time, broken, bits, BIT_S, FIRST_BIT_S, 20e-9, 300e-9)


def test_swing_span_db_is_symmetric():
    assert swing_span_db(0.1, 0.2) == pytest.approx(6.0206, abs=1e-4)
    assert swing_span_db(0.2, 0.1) == swing_span_db(0.1, 0.2)
    assert swing_span_db(0.3, 0.3) == 0.0
    for bad in (0.0, -0.1, float("nan")):
        with pytest.raises(ValueError):
            swing_span_db(0.1, bad)
        with pytest.raises(ValueError):
            swing_span_db(bad, 0.1)


def test_plot_eye_writes_small_png(bits, tmp_path):
    levels = [0.3 if bit else -0.1 for bit in bits]
    time, volts = nrz(levels, DELAY_S)
    path = tmp_path / "eye.png"
    plot_eye(time, volts, BIT_S, 0.7625e-9, 20e-9, 300e-9, path, "offset NRZ", first_bit_s=FIRST_BIT_S)
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = struct.unpack(">II", data[16:24])
    assert (width, height) == (600, 400)
    assert len(data) < 100_000
