"""Transient timing and worst-case tests."""

import numpy as np
import pytest

from gulrx_measure import EyeResult, first_crossing, settling_time, worst

TAU_S = 1e-9
STEP_S = 2e-9


def step_response(stop_s=30e-9):
    time = np.linspace(0.0, stop_s, 30001)
    values = np.where(time < STEP_S, 0.0, 1.0 - np.exp(-(time - STEP_S) / TAU_S))
    return time, values


def test_settling_of_exponential():
    time, values = step_response()
    settled = settling_time(time, values, 0.01, 20e-9)
    assert settled == pytest.approx(STEP_S + TAU_S * np.log(100.0), rel=2e-3)
    settled = settling_time(time, 0.5 - 0.2 * values, 0.002, 20e-9)
    assert settled == pytest.approx(STEP_S + TAU_S * np.log(100.0), rel=2e-3)


def test_settling_of_flat_trace_is_start_time():
    time = np.linspace(1e-9, 5e-9, 101)
    assert settling_time(time, np.full(101, 0.3), 1e-3, 4e-9) == 1e-9


def test_settling_rejects_unsettled_trace():
    time, values = step_response(stop_s=8e-9)
    with pytest.raises(ValueError, match="not settled"):
        settling_time(time, values, 0.001, 4e-9)
    with pytest.raises(ValueError):
        settling_time(time, values, 0.01, 9e-9)


def test_first_crossing_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert first_crossing(time, values, 0.25) == pytest.approx(0.25)
    assert first_crossing(time, values, 0.25, rising=False) == pytest.approx(1.75)
    with pytest.raises(ValueError, match="no rising"):
        first_crossing(time, values, 1.5)
    with pytest.raises(ValueError, match="no falling"):
        first_crossing(time, values, -0.5, rising=False)


def eye_result(height, swing):
    return EyeResult(height, swing, swing / 2, -swing / 2, 0.0, swing / 2, -swing / 2, 0.5e-9, 100)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_in_either_order(reverse):
    def ordered(pairs):
        return dict(reversed(pairs) if reverse else pairs)

    assert worst(ordered([("tt", 42.0), ("ss", 17.0), ("ff", 55.0)]), "eye_height_pct") == ("ss", 17.0)
    assert worst(ordered([("tt", 1.1), ("ss", 0.4), ("ff", 2.3)]), "peaking_db") == ("ff", 2.3)
    results = ordered([("tt", eye_result(60.0, 0.4)), ("ss", eye_result(70.0, 0.3))])
    assert worst(results, "eye_height_pct") == ("tt", 60.0)
    assert worst(results, "swing") == ("ss", 0.3)
    assert worst(ordered([("tt", {"bandwidth_hz": 1.2e9}), ("ss", {"bandwidth_hz": 0.9e9})]), "bandwidth_hz") \
        == ("ss", 0.9e9)


def test_worst_rejects_bad_input():
    with pytest.raises(ValueError):
        worst({}, "swing")
    with pytest.raises(ValueError):
        worst({"tt": 1.0}, "noise")
    with pytest.raises(ValueError):
        worst({"tt": 1.0, "ss": float("nan")}, "swing")
    with pytest.raises(ValueError):
        worst({"tt": {"swing": 1.0}, "ss": {}}, "swing")
