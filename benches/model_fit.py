"""Model parameters from the block runs"""

import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "python"))

from gulrx_measure import read_wrdata

SWEEP_NAMES = ["vin", "vout", "vrep", "vmid", "idet", "copy", "reference"]


def softplus(x):
    return np.where(x > 40.0, x, np.log1p(np.exp(np.minimum(x, 40.0))))


def channel_current(beta, vt, factor, slope, gate, source, drain):
    """Shunt FET channel current, the symmetric law that the model uses."""
    pinch = (gate - vt) / factor
    forward = slope * softplus((pinch - source) / slope)
    reverse = slope * softplus((pinch - drain) / slope)
    return 0.5 * beta * (forward ** 2 - reverse ** 2)


def crossing(x, y, level=0.0):
    """Return the interpolated x of the first crossing of y through level."""
    x, y = np.asarray(x), np.asarray(y) - level
    hits = np.flatnonzero(np.sign(y[:-1]) != np.sign(y[1:]))
    if hits.size == 0:
        raise ValueError("no crossing found")
    index = int(hits[0])
    return float(x[index] - y[index] * (x[index + 1] - x[index]) / (y[index + 1] - y[index]))


def gauss_newton(residual, start, iterations=60):
    """Minimise the sum of squared residuals over log-scaled positive parameters."""
    logs = np.log(np.asarray(start, dtype=float))
    cost = np.sum(residual(np.exp(logs)) ** 2)
    damping = 1e-3
    for _ in range(iterations):
        values = residual(np.exp(logs))
        jacobian = np.empty((values.size, logs.size))
        for column in range(logs.size):
            step = np.zeros_like(logs)
            step[column] = 1e-6
            jacobian[:, column] = (residual(np.exp(logs + step)) - values) / 1e-6
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ values
        update = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
        trial = np.sum(residual(np.exp(logs + update)) ** 2)
        if trial < cost:
            logs, cost, damping = logs + update, trial, damping / 3
            if np.max(np.abs(update)) < 1e-7:
                break
        else:
            damping *= 10
    return np.exp(logs), cost


def sweeps(folder, mode, currents):
    """Read the forced-VAGC sweeps of one mode, one record per photocurrent."""
    records = []
    for index, current in enumerate(currents):
        data = read_wrdata(pathlib.Path(folder) / f"sweep_{mode}_{index}", SWEEP_NAMES)
        data["vagc"] = data["v-sweep"]
        data["current"] = current
        records.append(data)
    return records


def tia_gain(records, dark):
    """Fit the input device's gm and its rise with V(IN), and the output conductance, from KCL at TIA_OUT."""
    rows, right = [], []
    for data in records:
        if data["current"] <= 0:
            continue
        drop = dark - data["vout"]
        use = (drop > 0.005) & (drop < 0.2)
        v_in = data["vin"][use] - dark
        rows += list(zip(v_in, 0.5 * v_in ** 2, data["vout"][use] - dark))
        right += [data["current"]] * int(np.count_nonzero(use))
    solution, *_ = np.linalg.lstsq(np.array(rows), np.array(right), rcond=None)
    return float(solution[0]), float(solution[1]), float(solution[2])


def branch_law(records, rf, scale=50e-6):
    """Fit beta, VT, slope factor and smoothing of the shunt FET, and Rfs, to its channel current at forced VAGC.

    Each point's error is taken relative to its current plus scale, so that the currents of the operating
    region weigh more than the subthreshold tail.
    """
    gate, source, drain, current, rfs = [], [], [], [], []
    for data in records:
        branch = data["current"] - (data["vin"] - data["vout"]) / rf
        drop = data["vrep"] - data["vout"]
        use = (branch > 2e-6) & (data["vagc"] <= 1.45) & (drop < 0.25)
        gate += list(data["vagc"][use])
        source += list(data["vout"][use])
        drain += list(data["vmid"][use])
        current += list(branch[use])
        strong = branch > 50e-6
        rfs += list((data["vin"][strong] - data["vmid"][strong]) / branch[strong])
    gate, source, drain, current = (np.array(values) for values in (gate, source, drain, current))

    def residual(values):
        return (channel_current(*values, gate, source, drain) - current) / (current + scale)

    (beta, vt, factor, slope), _ = gauss_newton(residual, [0.14, 0.4, 1.2, 0.055], iterations=100)
    return {"beta": beta, "vt": vt, "factor": factor, "slope": slope, "rfs": float(np.median(rfs))}


def detector(folder, figures):
    """Fit the OTA's Gm and saturation each way, and each mode's threshold and its slope against VAGC.

    The zero-current drop moves with VAGC, mostly by the floor and clamp devices on the integrator node,
    so it is read at two forced VAGC levels over each mode's floor, about where that mode's loop settles.
    """
    result = {}
    gm_values, sources, sinks = [], [], []
    for mode, label in ((0, "mission"), (1, "test")):
        gates = [figures[f"ota_vagc_v_{mode}_{index}"] for index in (0, 1)]
        zeros = []
        for index in (0, 1):
            data = read_wrdata(pathlib.Path(folder) / f"ota_{mode}_{index}", ["drop", "idet"])
            order = np.argsort(data["drop"])
            drop, current = data["drop"][order], data["idet"][order]
            zero = crossing(drop, current)
            zeros.append(zero)
            near = np.abs(drop - zero) < 0.03
            gm_values.append(np.polyfit(drop[near], current[near], 1)[0])
            sources.append(current.max())
            sinks.append(-current.min())
        low, high = gates
        result[f"vagc_reference_{label}"] = 0.5 * (low + high)
        result[f"threshold_{label}"] = 0.5 * (zeros[0] + zeros[1])
        result[f"threshold_slope_{label}"] = (zeros[1] - zeros[0]) / (high - low)
    result["gm_ota"] = float(np.mean(gm_values))
    result["i_ota_source"] = float(np.mean(sources))
    result["i_ota_sink"] = float(np.mean(sinks))
    return result


def comparator_trip(record):
    """Return the forced VAGC at which the comparator's copy node falls through its reference."""
    return crossing(record["vagc"], record["copy"] - record["reference"])


def dac_unit(folder, across):
    """Return the DAC current per unit weight from the photocurrent that gives the same TIA voltage."""
    data = read_wrdata(pathlib.Path(folder) / "dac_scale", ["across"])
    current, scale = data["i-sweep"], data["across"]
    units = {code: float(np.interp(value, scale, current)) for code, value in across.items()}
    weights = [code for code in units if code > 0]
    per_unit = sum(units[code] - units[0] for code in weights) / sum(weights)
    return per_unit, units


def post_amplifier(folder):
    """Fit the post-amplifier's DC gain and swing limit from the forced sweeps."""
    data = read_wrdata(pathlib.Path(folder) / "post_main", ["out", "cm"])
    offset, out = data["v-sweep"], data["out"]
    drop = -offset
    small = np.abs(drop) <= 0.02
    gain = float(np.polyfit(drop[small], out[small], 1)[0])
    use = (drop >= 0) & (drop <= 0.15)

    def residual(values):
        return values[0] * np.tanh(gain * drop[use] / values[0]) - out[use]

    (limit,), _ = gauss_newton(residual, [0.3])
    common = float(np.interp(0.0, offset, data["cm"]))
    return {"gain_mean": gain, "swing_limit": float(limit), "v_out_cm": common}


def offset_loop(folder, node_capacitance):
    """Unity-gain rate of the output offset loop: correction gain times OTA Gm over the VCOR node capacitance.

    The OTA current is read as drawn from the held VCOR, so it rises with OUTP - OUTN in a loop that corrects.
    """
    main = read_wrdata(pathlib.Path(folder) / "post_main", ["out", "sense"])
    correction = read_wrdata(pathlib.Path(folder) / "post_correction", ["out"])
    small = np.abs(main["out"]) <= 0.02
    if small.sum() < 3:
        raise ValueError("post_main: too few points within 20 mV of a balanced output")
    gm_sense = float(np.polyfit(main["out"][small], main["sense"][small], 1)[0])
    gain = float(np.polyfit(correction["v-sweep"], correction["out"], 1)[0])
    if gm_sense <= 0 or gain <= 0:
        raise ValueError(f"offset loop has no negative feedback: Gm {gm_sense:.3g} S, gain {gain:.3g}")
    return {"offset_rate": gm_sense * gain / node_capacitance}


def reference_tau(folder):
    """Threshold filter time constant from DREF over REP_OUT."""
    data = read_wrdata(pathlib.Path(folder) / "ac_reference", ["reference"])
    return filter_tau(data["frequency"].real, data["reference"])


def ac_states(folder, count):
    states = []
    for index in range(count):
        data = read_wrdata(pathlib.Path(folder) / f"ac_state_{index}", ["tia", "out", "lpt"])
        data["frequency"] = data["frequency"].real
        states.append(data)
    return states


def post_pole(state):
    """Post-amplifier gain and load pole from OUT over the TIA drop between 100 MHz and 2 GHz."""
    frequency = state["frequency"]
    ratio = state["out"] / state["tia"]
    flat = frequency[np.argmin(np.abs(frequency - 100e6))]
    gain = float(np.abs(ratio[frequency == flat][0]))
    band = (frequency >= 300e6) & (frequency <= 2e9)
    tau = float(np.median(np.tan(-np.angle(ratio[band])) / (2 * math.pi * frequency[band])))
    return gain, tau


def filter_tau(frequency, ratio):
    """First-order filter time constant from its response between 3 and 30 MHz."""
    band = (frequency >= 3e6) & (frequency <= 30e6)
    return float(np.median(np.sqrt(np.maximum(1 / np.abs(ratio[band]) ** 2 - 1, 0)) / (2 * math.pi * frequency[band])))


def tia_response(frequency, gm, go, g, ct, co, cf):
    """Drop at TIA_OUT per unit photocurrent of the two-node TIA with feedback conductance g."""
    s = 2j * math.pi * frequency
    det = ((ct + cf) * s + g) * ((co + cf) * s + g + go) - (cf * s + g) * (cf * s + g - gm)
    return -(cf * s + g - gm) / det


def tia_capacitances(states, gm, go):
    """Fit CT, CO and CF to the dark states, each state's g taken from its low-frequency Zt."""
    fits = []
    for state in states:
        frequency = state["frequency"]
        low = float(np.abs(state["tia"][np.argmin(np.abs(frequency - 20e6))]))
        g = gm / (1 + low * (gm + go))
        band = (frequency >= 50e6) & (frequency <= 3e9)
        fits.append((frequency[band], state["tia"][band], g))

    def residual(values):
        parts = []
        for frequency, measured, g in fits:
            error = np.log(tia_response(frequency, gm, go, g, *values) / measured)
            parts += [error.real, error.imag]
        return np.concatenate(parts)

    (ct, co, cf), cost = gauss_newton(residual, [0.6e-12, 0.1e-12, 20e-15])
    return {"ct": ct, "co": co, "cf": cf, "tia_fit_rms": math.sqrt(cost / residual([ct, co, cf]).size)}


def power_up(folder, floor, fraction=0.8, span=80e-9):
    """Start-up from the dark supply ramp: the replica output's half level, VAGC's pass through a fraction of
    its floor and its approach to the floor from there."""
    data = read_wrdata(pathlib.Path(folder) / "powerup.dat", ["vagc", "rep"])
    time, vagc = data["time"], data["vagc"]
    start = crossing(time, vagc, fraction * floor)
    gap = floor - vagc
    use = (time >= start) & (time <= start + span) & (gap > 0.002)
    slope = np.polyfit(time[use] - start, np.log(gap[use]), 1)[0]
    bias = crossing(time, data["rep"], 0.5 * data["rep"][-1])
    return {"t_start": start, "vagc_start": fraction * floor, "tau_start": -1 / slope, "t_bias": bias}


def tia_points(records, dark, rf, low=0.0, high=0.15):
    """DC points of the forced sweeps whose drop lies in the range that the loop visits."""
    columns = {"current": [], "vagc": [], "v_in": [], "v_out": []}
    for data in records:
        drop = dark - data["vout"]
        use = (data["current"] > 0) & (drop >= low) & (drop <= high)
        columns["current"] += [data["current"]] * int(np.count_nonzero(use))
        columns["vagc"] += list(data["vagc"][use])
        columns["v_in"] += list(data["vin"][use] - dark)
        columns["v_out"] += list(data["vout"][use] - dark)
    return {name: np.array(values) for name, values in columns.items()}


def tia_dc(values, dark, rf, rfs, current, vagc, iterations=30):
    """DC deviations of V(IN) and TIA_OUT from the dark level under the model's equations, by Newton steps."""
    gm, gm_rise, go, beta, vt, factor, slope = values
    v_in = np.full_like(current, 0.02)
    v_out = np.full_like(current, -0.03)

    def branch(v_in, v_out):
        drop = np.zeros_like(v_in)
        for _ in range(8):
            drop = rfs * channel_current(beta, vt, factor, slope, vagc, dark + v_out, dark + v_in - drop)
        return drop / rfs

    def equations(v_in, v_out):
        return ((v_in - v_out) / rf + branch(v_in, v_out) - current,
                (gm + 0.5 * gm_rise * v_in) * v_in + go * v_out - current)

    step = 1e-6
    for _ in range(iterations):
        f1, f2 = equations(v_in, v_out)
        a1, a2 = equations(v_in + step, v_out)
        b1, b2 = equations(v_in, v_out + step)
        j11, j21, j12, j22 = (a1 - f1) / step, (a2 - f2) / step, (b1 - f1) / step, (b2 - f2) / step
        det = j11 * j22 - j12 * j21
        v_in = v_in - (j22 * f1 - j12 * f2) / det
        v_out = v_out - (j11 * f2 - j21 * f1) / det
    return v_in, v_out


def tia_law(records, dark, rf, rfs, start, incremental=None):
    """Fit the input device and the shunt FET together to the DC drop and V(IN) of the forced sweeps."""
    points = tia_points(records, dark, rf)

    def residual(values):
        v_in, v_out = tia_dc(values, dark, rf, rfs, points["current"], points["vagc"])
        errors = [(v_out - points["v_out"]) / 1e-3, (v_in - points["v_in"]) / 1e-3]
        if incremental:
            errors.append(incremental(values))
        return np.concatenate(errors)

    values, cost = gauss_newton(residual, start, iterations=60)
    v_in, v_out = tia_dc(values, dark, rf, rfs, points["current"], points["vagc"])
    rms = float(np.sqrt(np.mean((v_out - points["v_out"]) ** 2)))
    return values, rms
