#!/usr/bin/env python3
"""Model bench: the real-number model against the transistors at one corner"""

import math
import os
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

import model_fit as fit
from frontend_post import BIT_S, SETTLE_TOLERANCE_V, WINDOW
from gulrx_measure import bandwidth_hz, eye, prbs7, pwl_points, read_wrdata, settling_time
from model_decks import Runs, branch_node, compose, write_spiceinit
from stimuli import BIT_NS, BITS, EDGE_NS, LEVELS, SEED

MISSION_CURRENTS = [0, 20e-6, 100e-6, 200e-6, 300e-6, 450e-6, 600e-6]
TEST_CURRENTS = [0, 50e-6, 100e-6, 150e-6, 200e-6]
DARK_VAGC = [0, 0.95, 1.05, 1.15, 1.25]
LIGHT_VAGC = [1.1, 1.2, 1.3]
OTA_OFFSETS = {"mission": [0.2, 0.35], "test": [0.15, 0.3]}
LOOP_CURRENT = 300e-6
ZT_FREQUENCY = 20e6
INCREMENTAL_WEIGHT = 10.0

# The DAC's edges, about 0.4 ns from its switched 1 pF, are kept at the model's value and not simulated
DAC_EDGE_TAU = 0.3e-9

# The offset loop's sense pole is an estimate, 20 kOhm with about 0.4 pF of OTA gate and MIM, and is not fitted
SENSE_TAU = 8e-9

# Test-mode run: code 3 toggling from the ramp, VAGC read over the last four TCLK cycles
TEST_CODE = 3
TEST_STOP_NS = 970.0
TEST_FIRST_EDGE_NS = 10.0
TEST_WINDOW = (890e-9, 970e-9)
TEST_SAMPLE = 969e-9
MISSION_FIRST_EDGE_NS = 22.0
MISSION_STOP_NS = 600.0

# Parameter name in the model, key of the fit, unit scale for the printed figure and its name
PARAMETERS = [
    ("GM", "gm", 1e3, "tia_gm_ms"),
    ("GM_RISE", "gm_rise", 1e3, "tia_gm_rise_ms_per_v"),
    ("ROUT", "rout", 1.0, "tia_rout_ohm"),
    ("RF", "rf", 1.0, "tia_rf_ohm"),
    ("CT", "ct", 1e15, "tia_ct_ff"),
    ("CO", "co", 1e15, "tia_co_ff"),
    ("CF", "cf", 1e15, "tia_cf_ff"),
    ("V_DARK", "dark", 1.0, "tia_dark_v"),
    ("RFS", "rfs", 1.0, "branch_rfs_ohm"),
    ("BETA", "beta", 1.0, "branch_beta_a_per_v2"),
    ("VT", "vt", 1.0, "branch_vt_v"),
    ("N", "factor", 1.0, "branch_slope_factor"),
    ("SMOOTHING", "smoothing", 1e3, "branch_smoothing_mv"),
    ("TAU_FILTER", "tau_filter", 1e9, "detector_filter_ns"),
    ("TAU_REFERENCE", "tau_reference", 1e9, "detector_reference_ns"),
    ("THRESHOLD_MISSION", "threshold_mission", 1e3, "threshold_mission_mv"),
    ("THRESHOLD_TEST", "threshold_test", 1e3, "threshold_test_mv"),
    ("THRESHOLD_SLOPE_MISSION", "threshold_slope_mission", 1e3, "threshold_slope_mission_mv_per_v"),
    ("THRESHOLD_SLOPE_TEST", "threshold_slope_test", 1e3, "threshold_slope_test_mv_per_v"),
    ("VAGC_REFERENCE_MISSION", "vagc_reference_mission", 1.0, "threshold_vagc_mission_v"),
    ("VAGC_REFERENCE_TEST", "vagc_reference_test", 1.0, "threshold_vagc_test_v"),
    ("GM_OTA", "gm_ota", 1e6, "ota_gm_us"),
    ("I_OTA_SOURCE", "i_ota_source", 1e6, "ota_source_ua"),
    ("I_OTA_SINK", "i_ota_sink", 1e6, "ota_sink_ua"),
    ("C_INT", "c_int", 1e12, "integrator_pf"),
    ("VAGC_FLOOR_MISSION", "floor_mission", 1.0, "floor_mission_v"),
    ("VAGC_FLOOR_TEST", "floor_test", 1.0, "floor_test_v"),
    ("VAGC_CLAMP", "clamp", 1.0, "clamp_v"),
    ("T_BIAS", "t_bias", 1e9, "bias_ns"),
    ("T_START", "t_start", 1e9, "start_ns"),
    ("VAGC_START", "vagc_start", 1.0, "start_vagc_v"),
    ("TAU_START", "tau_start", 1e9, "start_tau_ns"),
    ("GAIN_POST", "gain_post", 1.0, "post_gain"),
    ("GAIN_MEAN", "gain_mean", 1.0, "post_mean_gain"),
    ("SWING_LIMIT", "swing_limit", 1e3, "post_limit_mv"),
    ("TAU_POST", "tau_post", 1e12, "post_pole_ps"),
    ("V_OUT_CM", "v_out_cm", 1.0, "post_common_mode_v"),
    ("OFFSET_RATE", "offset_rate", 1e-6, "offset_rate_per_us"),
    ("TAU_SENSE", "tau_sense", 1e9, "offset_sense_ns"),
    ("I_UNIT", "i_unit", 1e6, "dac_unit_ua"),
    ("TAU_DAC", "tau_dac", 1e9, "dac_edge_tau_ns"),
    ("VAGC_TRIP_MISSION", "trip_mission", 1.0, "trip_mission_vagc_v"),
    ("VAGC_TRIP_TEST", "trip_test", 1.0, "trip_test_vagc_v"),
]


def extract(folder, figures):
    """Take every model parameter from the block runs."""
    rf = figures["rf_across_v"] / 10e-6
    mission = fit.sweeps(folder, "mission", MISSION_CURRENTS)
    test = fit.sweeps(folder, "test", TEST_CURRENTS)
    dark = figures["tia_dark_v_0"]
    gm, gm_rise, go = fit.tia_gain(mission + test, dark)
    law = fit.branch_law(mission + test, rf)
    params = {"rf": rf, "dark": dark, "rfs": law["rfs"]}

    # Input device and shunt FET together against the DC drop, held to the light states' small-signal Zt
    states = fit.ac_states(folder, len(DARK_VAGC) + len(LIGHT_VAGC))
    light = range(len(DARK_VAGC), len(states))
    names = ["gm", "gm_rise", "go", "beta", "vt", "factor", "smoothing"]

    def incremental(values):
        trial = dict(params, ct=0.0, co=0.0, cf=0.0, **dict(zip(names, values)))
        trial["rout"] = 1 / trial["go"]
        return np.array([INCREMENTAL_WEIGHT * math.log(low_zt(trial, figures, index) / low_zt_measured(states[index]))
                         for index in light])

    start = [gm, max(gm_rise, 1e-3), go, law["beta"], law["vt"], law["factor"], law["slope"]]
    values, drop_rms = fit.tia_law(mission + test, dark, rf, law["rfs"], start, incremental)
    params.update(zip(names, values))
    params["rout"] = 1 / params["go"]

    # Detector, comparator and floors
    params.update(fit.detector(folder, figures))
    params["trip_mission"] = fit.comparator_trip(mission[0])
    params["trip_test"] = fit.comparator_trip(test[0])
    params["floor_mission"] = figures["floor_v_0"]
    params["floor_test"] = figures["floor_v_1"]
    params["clamp"] = clamp_level(mission[0], params["i_ota_source"])
    params["c_int"] = figures["agc_node_f"]
    params.update(fit.power_up(folder, params["floor_mission"]))

    # TIA capacitances, post-amplifier, filters and DAC
    params.update(fit.tia_capacitances(states[:len(DARK_VAGC)], params["gm"], params["go"]))
    params.update(fit.post_amplifier(folder))
    params["gain_post"], params["tau_post"] = fit.post_pole(states[0])
    params.update(fit.offset_loop(folder, figures["offset_node_f"]))
    params["tau_sense"] = SENSE_TAU
    params["tau_filter"] = fit.filter_tau(states[0]["frequency"], states[0]["lpt"] / states[0]["tia"])
    params["tau_reference"] = fit.reference_tau(folder)
    across = {code: figures[f"dac_across_v_{code}"] for code in (0, 1, 2, 4, 7)}
    params["i_unit"], units = fit.dac_unit(folder, across)
    params["tau_dac"] = DAC_EDGE_TAU
    extra = {"loop_tau_ns": loop_tau(mission[MISSION_CURRENTS.index(LOOP_CURRENT)], params) * 1e9,
             "law_drop_rms_mv": drop_rms * 1e3, "tia_fit_rms": params["tia_fit_rms"]}
    extra.update({f"dac_code{code}_ua": (value - units[0]) * 1e6 for code, value in units.items() if code})
    return params, states, extra


def low_zt(params, figures, index):
    """The model's small-signal Zt at 20 MHz at the DC point of a forced state."""
    return abs(model_response(np.array([ZT_FREQUENCY]), params, figures[f"state_vagc_{index}"],
                              figures[f"state_vin_{index}"] - params["dark"],
                              figures[f"state_vout_{index}"] - params["dark"])[0])


def low_zt_measured(state):
    return abs(state["tia"][np.argmin(np.abs(state["frequency"] - ZT_FREQUENCY))])


def loop_tau(sweep, params):
    """Closed-loop time constant at a DC photocurrent, C_INT over Gm times the slope of the drop against VAGC."""
    drop = sweep["vrep"] - sweep["vout"]
    vagc = fit.crossing(sweep["vagc"], drop, params["threshold_mission"])
    slope = -np.interp(vagc, sweep["vagc"], np.gradient(drop, sweep["vagc"]))
    return params["c_int"] / (params["gm_ota"] * slope)


def clamp_level(dark_sweep, source):
    """VAGC at which the clamp sinks the OTA's full source current, read in the dark."""
    sink = dark_sweep["idet"] - dark_sweep["idet"][np.searchsorted(dark_sweep["vagc"], 1.2)]
    return fit.crossing(dark_sweep["vagc"][dark_sweep["vagc"] > 1.2], sink[dark_sweep["vagc"] > 1.2], -source)


def write_parameters(folder, params):
    lines = [f".{name}({params[key]:.9e})" for name, key, _, _ in PARAMETERS]
    (folder / "model_parameters.svh").write_text(
        "`define GULRX_MODEL_PARAMETERS \\\n    " + ", \\\n    ".join(lines) + "\n")


def run_model(folder):
    """Compile the model and run the mission and test-mode cases in Icarus."""
    executable = folder / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(executable),
                    str(ROOT / "model" / "gulrx_model.sv"), str(ROOT / "model" / "testbench.sv")], check=True)
    points = pwl_points(prbs7(BITS, SEED), BIT_NS, EDGE_NS, 0.0, LEVELS["600u"], 0.0)
    (folder / "stimulus_600u.txt").write_text("".join(f"{time:.6e} {value:.6e}\n" for time, value in points))
    cases = [
        ["+stimulus=stimulus_600u.txt", "+record=model_mission.dat",
         f"+stop_ns={MISSION_STOP_NS}", f"+first_edge_ns={MISSION_FIRST_EDGE_NS}"],
        [f"+toggled_code={TEST_CODE}", "+record=model_test.dat",
         f"+stop_ns={TEST_STOP_NS}", f"+first_edge_ns={TEST_FIRST_EDGE_NS}"],
    ]
    processes = [subprocess.Popen(["vvp", "-n", executable.name] + case, cwd=folder,
                                  stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True) for case in cases]
    for process in processes:
        _, errors = process.communicate()
        if process.returncode != 0:
            raise RuntimeError(f"vvp failed: {errors}")
    mission = read_wrdata(folder / "model_mission.dat", ["diff", "vagc"])
    test = read_wrdata(folder / "model_test.dat", ["vagc", "act"])
    return mission, test


def mission_figures(time, diff, vagc):
    """Swing, final VAGC and settling time over the frontend bench's window, the last None if unsettled."""
    result = eye(time, diff, prbs7(BITS, SEED), BIT_S, 0.0, *WINDOW)
    final = float(np.mean(vagc[time >= WINDOW[0]]))
    try:
        settle = settling_time(time, vagc, SETTLE_TOLERANCE_V, WINDOW[0])
    except ValueError as error:
        print(f"model: {error}", file=sys.stderr)
        settle = None
    return result.swing, final, settle


def test_figures(time, vagc, act, supply):
    inside = (time >= TEST_WINDOW[0]) & (time <= TEST_WINDOW[1])
    level = float(np.interp(TEST_SAMPLE, time, act))
    return float(np.mean(vagc[inside])), int(level > supply / 2)


def state_table(states, figures, params):
    """Measured and modelled Zt at 20 MHz and bandwidth of every forced state."""
    rows = []
    for index, state in enumerate(states):
        frequency = state["frequency"]
        measured = np.abs(state["tia"])
        current = figures[f"state_ua_{index}"]
        vin = figures[f"state_vin_{index}"] - params["dark"]
        vout = figures[f"state_vout_{index}"] - params["dark"]
        modelled = np.abs(model_response(frequency, params, figures[f"state_vagc_{index}"], vin, vout))
        rows.append((index, current, figures[f"state_vagc_{index}"],
                     measured[np.argmin(np.abs(frequency - ZT_FREQUENCY))], bandwidth(frequency, measured),
                     modelled[np.argmin(np.abs(frequency - ZT_FREQUENCY))], bandwidth(frequency, modelled)))
    return rows


def model_response(frequency, params, vagc, vin, vout):
    """Small-signal drop per photocurrent of the model's TIA at a DC point, by its own branch law."""
    def current(v_in, v_out):
        return fit.channel_current(params["beta"], params["vt"], params["factor"], params["smoothing"],
                                   vagc, params["dark"] + v_out, params["dark"] + v_in - branch_drop(v_in, v_out))

    def branch_drop(v_in, v_out):
        drop = 0.0
        for _ in range(20):
            forward = fit.channel_current(params["beta"], params["vt"], params["factor"], params["smoothing"],
                                          vagc, params["dark"] + v_out, params["dark"] + v_in - drop)
            drop = forward * params["rfs"]
        return drop

    step = 1e-5
    g_in = (current(vin + step, vout) - current(vin - step, vout)) / (2 * step) + 1 / params["rf"]
    g_out = -(current(vin, vout + step) - current(vin, vout - step)) / (2 * step) + 1 / params["rf"]
    s = 2j * math.pi * frequency
    ct, co, cf, go = params["ct"], params["co"], params["cf"], 1 / params["rout"]
    gm = params["gm"] + params["gm_rise"] * vin
    a11, a12 = (ct + cf) * s + g_in, -cf * s - g_out
    a21, a22 = -cf * s - g_in + gm, (co + cf) * s + g_out + go
    return a21 / (a11 * a22 - a12 * a21)


def bandwidth(frequency, magnitude):
    """-3 dB frequency against 20 MHz, or NaN where the sweep ends first."""
    try:
        return bandwidth_hz(frequency, magnitude, ZT_FREQUENCY)
    except ValueError:
        return float("nan")


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    jobs = max(1, min(3, int(os.environ.get("MODEL_BENCH_JOBS", "3"))))
    write_spiceinit(folder)
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()

    # Start the block runs and both transistor runs
    print("model: starting the block and transistor runs", file=sys.stderr)
    blocks = compose("blocks.sp", folder, {"VDD": supply, "BRANCH": branch_node(netlist),
                                           "MISSION_CURRENTS": " ".join(map(str, MISSION_CURRENTS)),
                                           "TEST_CURRENTS": " ".join(map(str, TEST_CURRENTS)),
                                           "DARK_VAGC": " ".join(map(str, DARK_VAGC)),
                                           "LIGHT_VAGC": " ".join(map(str, LIGHT_VAGC)),
                                           "MISSION_OTA_OFFSETS": " ".join(map(str, OTA_OFFSETS["mission"])),
                                           "TEST_OTA_OFFSETS": " ".join(map(str, OTA_OFFSETS["test"]))})
    powerup = compose("powerup.sp", folder, {})
    decks = [blocks, compose("mission.sp", folder, {}), powerup, compose("testmode.sp", folder, {})]
    pool = Runs(decks, jobs)
    try:
        figures = pool.wait(blocks)
        pool.wait(powerup)

        # Fit the parameters and run the model while the transistors run
        print("model: fitting the parameters", file=sys.stderr)
        params, states, extra = extract(folder, figures)
        write_parameters(folder, params)
        print("model: running the model in Icarus", file=sys.stderr)
        model_mission, model_test = run_model(folder)
        pool.wait_all()
    finally:
        pool.stop()

    # Measure both
    print("model: measuring", file=sys.stderr)
    spice_mission = read_wrdata(folder / "mission.dat", ["diff", "vagc"])
    spice_test = read_wrdata(folder / "testmode.dat", ["vagc", "act"])
    swing_model, vagc_model, settle_model = mission_figures(model_mission["time"], model_mission["diff"],
                                                            model_mission["vagc"])
    swing_spice, vagc_spice, settle_spice = mission_figures(spice_mission["time"], spice_mission["diff"],
                                                            spice_mission["vagc"])
    test_model, act_model = test_figures(model_test["time"], model_test["vagc"], model_test["act"], 1.0)
    test_spice, act_spice = test_figures(spice_test["time"], spice_test["vagc"], spice_test["act"], supply)

    print(f"amplitude_error_db = {abs(20 * math.log10(swing_model / swing_spice)):.4f}")
    print(f"amplitude_model_mv = {swing_model * 1e3:.3f}")
    print(f"amplitude_transistor_mv = {swing_spice * 1e3:.3f}")
    print(f"vagc_error_mv = {abs(vagc_model - vagc_spice) * 1e3:.3f}")
    print(f"vagc_model_v = {vagc_model:.5f}")
    print(f"vagc_transistor_v = {vagc_spice:.5f}")
    # An unsettled VAGC leaves its settling figures out, so that their rows fail as not measured
    if settle_model and settle_spice:
        print(f"settle_error_pct = {abs(settle_model / settle_spice - 1) * 100:.2f}")
    for label, settle in (("model", settle_model), ("transistor", settle_spice)):
        print(f"settled_{label} = {int(settle is not None)}")
        if settle:
            print(f"settle_{label}_ns = {settle * 1e9:.1f}")
    print(f"vagc_test_error_mv = {abs(test_model - test_spice) * 1e3:.3f}")
    print(f"vagc_test_model_v = {test_model:.5f}")
    print(f"vagc_test_transistor_v = {test_spice:.5f}")
    print(f"act_code3_model = {act_model}")
    print(f"act_code3_transistor = {act_spice}")

    # Print the parameters and the forced states
    for name, key, scale, label in PARAMETERS:
        print(f"{label} = {params[key] * scale:.6g}")
    for name, value in extra.items():
        print(f"{name} = {value:.4g}")
    for index, current, vagc, zt, bw, zt_model, bw_model in state_table(states, figures, params):
        print(f"state{index}_ua = {current * 1e6:.0f}")
        print(f"state{index}_vagc_v = {vagc:.3f}")
        print(f"state{index}_zt_transistor_ohm = {zt:.2f}")
        print(f"state{index}_zt_model_ohm = {zt_model:.2f}")
        print(f"state{index}_bw_transistor_mhz = {bw / 1e6:.1f}")
        print(f"state{index}_bw_model_mhz = {bw_model / 1e6:.1f}")


if __name__ == "__main__":
    main()
