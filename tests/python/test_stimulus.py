"""PRBS7 stimulus tests."""

import re

import numpy as np
import pytest

from gulrx_measure import first_crossing, prbs7, pwl_points, write_pwl_include


def reference_prbs7(count, seed):
    # Seed bits MSB first are b[0..6], then b[n] = b[n-7] xor b[n-6]
    bits = [(seed >> (6 - index)) & 1 for index in range(7)]
    while len(bits) < count:
        bits.append(bits[-7] ^ bits[-6])
    return bits[:count]


def test_prbs7_matches_recurrence():
    bits = prbs7(300, 0x7F)
    assert bits[:16] == [1, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 1, 0, 0]
    assert bits == reference_prbs7(300, 0x7F)
    assert prbs7(50, 0x15) == reference_prbs7(50, 0x15)


def test_prbs7_period_and_balance():
    bits = prbs7(3 * 127, 0x41)
    assert bits[:127] == bits[127:254] == bits[254:]
    assert sum(bits[:127]) == 64
    assert all(bits[:127] != bits[shift:shift + 127] for shift in range(1, 127))


@pytest.mark.parametrize("seed", [0, 128, -1, 1.5, True])
def test_prbs7_rejects_bad_seed(seed):
    with pytest.raises(ValueError):
        prbs7(10, seed)


def test_pwl_points_corners():
    points = pwl_points([0, 1, 1, 0], bit_ns=0.8, edge_ns=0.1, low=0.0, high=1e-3, start_ns=2.0)
    expected = [(0.0, 0.0), (2.8e-9, 0.0), (2.925e-9, 1e-3), (4.4e-9, 1e-3), (4.525e-9, 0.0), (5.2e-9, 0.0)]
    assert len(points) == len(expected)
    for (time, value), (want_time, want_value) in zip(points, expected):
        assert time == pytest.approx(want_time, abs=1e-15)
        assert value == want_value


def test_pwl_points_edge_and_hold():
    points = pwl_points([1, 0, 1], bit_ns=0.8, edge_ns=0.1, low=-2.0, high=3.0, start_ns=5.0)
    time = np.array([point[0] for point in points])
    value = np.array([point[1] for point in points])

    # Check the hold before the first bit
    assert np.all(value[time <= 5e-9] == -2.0)

    # Measure the 10-90 % times of both edges
    rise = first_crossing(time, value, 2.5) - first_crossing(time, value, -1.5)
    fall = first_crossing(time, value, -1.5, rising=False) - first_crossing(time, value, 2.5, rising=False)
    assert rise == pytest.approx(1e-10, rel=1e-6)
    assert fall == pytest.approx(1e-10, rel=1e-6)

    # Check that each ramp starts at its bit boundary
    assert first_crossing(time, value, -1.5) == pytest.approx(5.0125e-9, rel=1e-9)
    assert first_crossing(time, value, 2.5, rising=False) == pytest.approx(5.8125e-9, rel=1e-9)


def test_pwl_points_rejects_bad_input():
    with pytest.raises(ValueError):
        pwl_points([0, 2], 0.8, 0.1, 0.0, 1.0, 0.0)
    with pytest.raises(ValueError):
        pwl_points([0, 1], 0.8, 0.7, 0.0, 1.0, 0.0)
    with pytest.raises(ValueError):
        pwl_points([], 0.8, 0.1, 0.0, 1.0, 0.0)


def test_write_pwl_include(tmp_path):
    points = pwl_points(prbs7(750, 0x7F), 0.8, 0.1, 0.0, 40e-6, 0.0)
    path = tmp_path / "stimulus.inc"
    write_pwl_include(path, "photo", "inp", "inn", points, ["PRBS7 photocurrent", "* 40 uA peak to peak"])
    lines = path.read_text().splitlines()
    assert lines[:2] == ["* PRBS7 photocurrent", "* 40 uA peak to peak"]
    assert lines[2] == "Iphoto inp inn PWL("
    assert lines[-1] == "+ )"
    assert all(line.startswith("+ ") for line in lines[3:])

    # Read the numbers back
    number = re.compile(r"^-?\d+(\.\d+)?(e[-+]\d+)?$")
    fields = " ".join(line[2:] for line in lines[3:-1]).split()
    assert all(number.match(field) for field in fields)
    assert len(fields) == 2 * len(points)
    values = np.array(fields, dtype=float).reshape(-1, 2)
    assert np.allclose(values, np.array(points), rtol=1e-11, atol=0)
    assert "5.6e-09" in fields
    assert values[-1, 0] == pytest.approx(600e-9)


def test_write_pwl_include_rejects_bad_points(tmp_path):
    with pytest.raises(ValueError):
        write_pwl_include(tmp_path / "a.inc", "in", "a", "0", [(0.0, 0.0), (0.0, 1.0)])
    with pytest.raises(ValueError):
        write_pwl_include(tmp_path / "b.inc", "in", "a", "0", [(0.0, 0.0), (1e-9, float("nan"))])
    with pytest.raises(ValueError):
        write_pwl_include(tmp_path / "c.inc", "in x", "a", "0", [(0.0, 0.0), (1e-9, 1.0)])
