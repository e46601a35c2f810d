"""Model bench parameter fits."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))

import model_fit as fit


def test_crossing_interpolates_either_way():
    x = np.array([0.0, 1.0, 2.0, 3.0])
    assert fit.crossing(x, np.array([-1.0, -0.5, 0.5, 1.0])) == pytest.approx(1.5)
    assert fit.crossing(x, np.array([2.0, 1.0, 0.0, -1.0]), 0.5) == pytest.approx(1.5)
    with pytest.raises(ValueError):
        fit.crossing(x, np.ones(4))


def test_gauss_newton_recovers_exponential():
    time = np.linspace(0.0, 5.0, 40)
    values = 3.0 * np.exp(-time / 1.7)

    def residual(parameters):
        return parameters[0] * np.exp(-time / parameters[1]) - values

    (amplitude, tau), cost = fit.gauss_newton(residual, [1.0, 1.0])
    assert amplitude == pytest.approx(3.0, rel=1e-6)
    assert tau == pytest.approx(1.7, rel=1e-6)
    assert cost < 1e-18


def test_channel_law_limits():
    beta, vt, factor, slope = 0.14, 0.4, 1.2, 0.05
    gate = np.array([1.4])

    # Strong inversion with a small drain voltage is a resistor of 1/(beta * overdrive)
    source = np.array([0.6])
    overdrive = (gate - vt) / factor - source
    current = fit.channel_current(beta, vt, factor, slope, gate, source, source + 1e-4)
    assert current / 1e-4 == pytest.approx(beta * overdrive, rel=1e-2)

    # Equal ends carry nothing, and swapping them reverses the current
    assert fit.channel_current(beta, vt, factor, slope, gate, source, source) == pytest.approx(0.0)
    forward = fit.channel_current(beta, vt, factor, slope, gate, source, source + 0.05)
    reverse = fit.channel_current(beta, vt, factor, slope, gate, source + 0.05, source)
    assert forward == pytest.approx(-reverse)


def test_filter_tau_of_first_order_lag():
    tau = 37e-9
    frequency = np.logspace(6, 8, 41)
    response = 1 / (1 + 2j * math.pi * frequency * tau)
    assert fit.filter_tau(frequency, response) == pytest.approx(tau, rel=1e-9)


def test_tia_capacitances_recovered():
    gm, go, ct, co, cf = 14e-3, 1.1e-3, 0.5e-12, 0.2e-12, 20e-15
    frequency = np.logspace(7, 10, 61)
    states = []
    for g in (1 / 2000, 1 / 800, 1 / 200):
        states.append({"frequency": frequency, "tia": fit.tia_response(frequency, gm, go, g, ct, co, cf)})
    result = fit.tia_capacitances(states, gm, go)
    assert result["ct"] == pytest.approx(ct, rel=1e-3)
    assert result["co"] == pytest.approx(co, rel=1e-3)
    assert result["cf"] == pytest.approx(cf, rel=1e-2)


def test_tia_response_low_frequency_is_the_agc_law():
    gm, go, r = 14e-3, 1 / 1200, 150.0
    low = fit.tia_response(np.array([1.0]), gm, go, 1 / r, 0.6e-12, 0.1e-12, 14e-15)[0]
    assert low.real == pytest.approx((gm * r - 1) / (gm + go), rel=1e-6)


def test_tia_dc_with_the_branch_off_is_the_agc_law():
    gm, go, rf = 14e-3, 1 / 1200, 2000.0
    current = np.array([10e-6, 50e-6])
    values = [gm, 1e-12, go, 0.1, 5.0, 1.2, 0.05]
    v_in, v_out = fit.tia_dc(values, 0.6, rf, 25.0, current, np.zeros(2))
    assert -v_out == pytest.approx(current * (gm * rf - 1) / (gm + go), rel=1e-6)
    assert v_in - v_out == pytest.approx(current * rf, rel=1e-6)
