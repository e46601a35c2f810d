// gulrx front end, real-number model
`timescale 1ps / 1fs

module gulrx_model #(
    parameter bit [2:0] STUCK_ON = 3'b000,
    parameter bit [2:0] STUCK_OFF = 3'b000,

    // TIA: input device, load and feedback, node capacitances
    parameter real GM = 12.8e-3,
    parameter real GM_RISE = 66.59e-3,
    parameter real ROUT = 1077.0,
    parameter real RF = 1984.0,
    parameter real CT = 297.7e-15,
    parameter real CO = 719.5e-15,
    parameter real CF = 45.63e-15,
    parameter real V_DARK = 0.628,

    // shunt branch: Rfs in series with the FET, gate on VAGC, source on TIA_OUT
    parameter real RFS = 24.97,
    parameter real BETA = 0.1269,
    parameter real VT = 0.3989,
    parameter real N = 1.196,
    parameter real SMOOTHING = 55.77e-3,

    // detector filters, threshold and integrator
    parameter real TAU_FILTER = 36.85e-9,
    parameter real TAU_REFERENCE = 30.23e-9,
    parameter real THRESHOLD_MISSION = 29.99e-3,
    parameter real THRESHOLD_TEST = 87.93e-3,
    parameter real THRESHOLD_SLOPE_MISSION = 35.22e-3,
    parameter real THRESHOLD_SLOPE_TEST = 9.808e-3,
    parameter real VAGC_REFERENCE_MISSION = 1.21,
    parameter real VAGC_REFERENCE_TEST = 0.9999,
    parameter real GM_OTA = 78.55e-6,
    parameter real I_OTA_SOURCE = 17.34e-6,
    parameter real I_OTA_SINK = 13.89e-6,
    parameter real C_INT = 2.62e-12,
    parameter real VAGC_FLOOR_MISSION = 0.935,
    parameter real VAGC_FLOOR_TEST = 0.7749,
    parameter real VAGC_CLAMP = 1.453,

    // power-up: TIA bias up at T_BIAS, detector bias at T_START with VAGC at VAGC_START,
    // floor reached with TAU_START
    parameter real T_BIAS = 43.31e-9,
    parameter real T_START = 29.84e-9,
    parameter real VAGC_START = 0.748,
    parameter real TAU_START = 27.77e-9,

    // post-amplifier: signal pair, mean-subtraction pair, shared loads
    parameter real GAIN_POST = 1.923,
    parameter real GAIN_MEAN = 2.052,
    parameter real SWING_LIMIT = 0.312,
    parameter real TAU_POST = 67.17e-12,
    parameter real V_OUT_CM = 0.8659,

    // output offset loop: sense filter, and the integrator's unity-gain rate in 1/s
    parameter real TAU_SENSE = 8.0e-9,
    parameter real OFFSET_RATE = 17.0e6,

    // test DAC and comparator
    parameter real I_UNIT = 98.9e-6,
    parameter real TAU_DAC = 300.0e-12,
    parameter real VAGC_TRIP_MISSION = 1.143,
    parameter real VAGC_TRIP_TEST = 0.9591,

    // time step
    parameter int STEP_PS = 10
) (
    input real iph,
    input logic tclk,
    input logic test,
    input logic [2:0] code,
    output real outp,
    output real outn,
    output real vagc,
    output logic agc_act
);

  localparam real STEP = STEP_PS * 1.0e-12;

  // TIA node deviations from the dark level, and Zt0(R) of the present state for waveform viewing
  real v_in = 0.0;
  real v_out = 0.0;
  real i_branch = 0.0;
  real transimpedance = 0.0;

  // detector, integrator, post-amplifier and DAC states
  real low_passed = 0.0;
  real reference = THRESHOLD_MISSION;
  real v_agc = 0.0;
  real swing = 0.0;
  real sensed = 0.0;
  real correction = 0.0;
  real i_dac = 0.0;
  real i_last = 0.0;
  real time_s = 0.0;
  logic [2:0] units;

  // Discrete-time coefficients of the first-order lags
  real k_filter, k_reference, k_post, k_dac, k_sense;
  initial begin
    k_filter = 1.0 - $exp(-STEP / TAU_FILTER);
    k_reference = 1.0 - $exp(-STEP / TAU_REFERENCE);
    k_post = 1.0 - $exp(-STEP / TAU_POST);
    k_dac = 1.0 - $exp(-STEP / TAU_DAC);
    k_sense = 1.0 - $exp(-STEP / TAU_SENSE);
    agc_act = 1'b0;
  end

  assign units = test ? ((code | STUCK_ON) & ~STUCK_OFF) : 3'b000;

  always #(STEP_PS) begin
    real i_in, x_source, x_drain, f_source, f_drain, v_channel, g_channel, g_total, g_input;
    real h, d11, d12, d21, d22, r1, r2, det, drop, threshold, floor, i_ota;

    time_s = time_s + STEP;

    // DAC current with its slowed edges
    i_dac = i_dac + (I_UNIT * (units[0] + 2.0 * units[1] + 4.0 * units[2]) - i_dac) * k_dac;
    i_in = iph + i_dac;

    // AGC law: channel current of the shunt FET, source on TIA_OUT, drain behind Rfs
    x_source = ((v_agc - VT) / N - V_DARK - v_out) / SMOOTHING;
    x_drain = ((v_agc - VT) / N - V_DARK - v_in + i_branch * RFS) / SMOOTHING;
    f_source = SMOOTHING * ((x_source > 40.0) ? x_source : $ln(1.0 + $exp(x_source)));
    f_drain = SMOOTHING * ((x_drain > 40.0) ? x_drain : $ln(1.0 + $exp(x_drain)));
    i_branch = 0.5 * BETA * (f_source * f_source - f_drain * f_drain);

    // Feedback conductance R(VAGC), Rf in parallel with the branch, as a secant
    v_channel = v_in - v_out - i_branch * RFS;
    if (v_channel > 1.0e-6 || v_channel < -1.0e-6) g_channel = i_branch / v_channel;
    else g_channel = BETA * f_source / (1.0 + $exp(-x_source));
    g_total = 1.0 / RF + g_channel / (1.0 + RFS * g_channel);

    // Input device gm, rising with V(IN) as a square-law device does, as a secant
    g_input = GM + 0.5 * GM_RISE * v_in;
    transimpedance = (g_input / g_total - 1.0) / (g_input + 1.0 / ROUT);

    // Step both TIA nodes by the trapezoidal rule, M dx/dt = b - A x
    h = 0.5 * STEP * g_total;
    d11 = CT + CF + h;
    d12 = -CF - h;
    d21 = -CF + 0.5 * STEP * g_input - h;
    d22 = CO + CF + h + 0.5 * STEP / ROUT;
    r1 = (CT + CF - h) * v_in + (h - CF) * v_out + 0.5 * STEP * (i_last + i_in);
    r2 = (h - CF - 0.5 * STEP * g_input) * v_in + (CO + CF - h - 0.5 * STEP / ROUT) * v_out;
    det = d11 * d22 - d12 * d21;
    v_in = (d22 * r1 - d12 * r2) / det;
    v_out = (d11 * r2 - d21 * r1) / det;
    i_last = i_in;

    // Before its bias is up the TIA passes the light into its load, above the replica
    if (time_s < T_BIAS) begin
      v_in = 0.0;
      v_out = 0.0;
      drop = -i_in * ROUT;
    end else drop = -v_out;

    // Filter the drop and the threshold
    threshold = test ? THRESHOLD_TEST : THRESHOLD_MISSION;
    low_passed = low_passed + (drop - low_passed) * k_filter;
    reference = reference + (threshold - reference) * k_reference;

    // Integrate the OTA current between floor and clamp, whose leakage tilts the threshold against VAGC
    if (time_s > T_START) begin
      i_ota = GM_OTA * (low_passed - reference - (test ? THRESHOLD_SLOPE_TEST * (v_agc - VAGC_REFERENCE_TEST)
          : THRESHOLD_SLOPE_MISSION * (v_agc - VAGC_REFERENCE_MISSION)));
      i_ota = (i_ota > 0.0) ? I_OTA_SOURCE * $tanh(i_ota / I_OTA_SOURCE) : I_OTA_SINK * $tanh(i_ota / I_OTA_SINK);
      v_agc = v_agc + i_ota * STEP / C_INT;
    end
    floor = test ? VAGC_FLOOR_TEST : VAGC_FLOOR_MISSION;
    if (time_s < T_START) floor = 0.0;
    else if (time_s < T_START + 20.0 * TAU_START)
      floor = floor - (floor - VAGC_START) * $exp((T_START - time_s) / TAU_START);
    if (v_agc < floor) v_agc = floor;
    if (v_agc > VAGC_CLAMP) v_agc = VAGC_CLAMP;

    // Post-amplifier with its mean subtraction, output offset loop and load pole
    sensed = sensed + (swing - sensed) * k_sense;
    correction = correction + OFFSET_RATE * sensed * STEP;
    swing = swing + (SWING_LIMIT * ($tanh(GAIN_POST * drop / SWING_LIMIT)
        - $tanh(GAIN_MEAN * low_passed / SWING_LIMIT)) - correction - swing) * k_post;
  end

  assign outp = V_OUT_CM + 0.5 * swing;
  assign outn = V_OUT_CM - 0.5 * swing;
  assign vagc = v_agc;

  // Compare the branch depth with the reference on each TCLK edge
  always @(posedge tclk) agc_act <= (v_agc > (test ? VAGC_TRIP_TEST : VAGC_TRIP_MISSION));

endmodule
