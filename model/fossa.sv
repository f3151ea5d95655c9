// Timed real-number model of the FOSSA switched-capacitor biquad.
`timescale 1ns/1ps

// Every real parameter defaults to NaN, so a value that is not passed stops the run.
module fossa #(
  parameter int CA_UNITS = 0,
  parameter int CB_UNITS = 0,
  parameter int K1_UNITS = 0,
  parameter int K4_UNITS = 0,
  parameter int K5_UNITS = 0,
  parameter int K6_UNITS = 0,
  parameter real A0 = $sqrt(-1.0),       // V/V
  parameter real VOS = $sqrt(-1.0),      // V, input referred
  parameter real VCLIP = $sqrt(-1.0),    // V, differential output asymptote
  parameter real VOCM = $sqrt(-1.0),     // V, output common mode above vcm
  parameter real TAU1 = $sqrt(-1.0),     // s
  parameter real TAU2 = $sqrt(-1.0),     // s
  parameter real SR1 = $sqrt(-1.0),      // V/s
  parameter real SR2 = $sqrt(-1.0),      // V/s
  parameter real T_PHASE = $sqrt(-1.0),  // s, clk edge to the fall of the ending phase
  parameter real T_GAP = $sqrt(-1.0),    // s, non-overlap
  parameter real T_LEAD = $sqrt(-1.0)    // s, early phase ahead of its phase
) (
  input logic clk,
  input real inp,
  input real inn,
  input real vcm,
  output real outp,
  output real outn
);

  // SETTINGS
  localparam real UPDATE_STEP = 1.0;  // ns
  localparam int SOLVE_STEPS = 64;
  // An overdriven OTA would need an output at VCLIP exactly, where atanh is infinite,
  // so the solution is bounded just inside it.
  localparam real CLIP_EDGE = 1.0 - 1.0e-12;

  // CAPACITORS IN UNITS
  localparam real CA = CA_UNITS;
  localparam real CB = CB_UNITS;
  localparam real K1 = K1_UNITS;
  localparam real K4 = K4_UNITS;
  localparam real K5 = K5_UNITS;
  localparam real K6 = K6_UNITS;

  // CLOCK DELAYS IN NS
  localparam real FALL_EARLY = 1.0e9 * (T_PHASE - T_LEAD);
  localparam real FALL = 1.0e9 * T_PHASE;
  localparam real RISE = 1.0e9 * (T_PHASE + T_GAP);

  // The phases start low before the first clock edge, so no testbench sees them unknown.
  // ph2e drives no model event, because OTA 1 takes its charge at the ph2 rise. It is kept for the clock view.
  /* verilator lint_off PROCASSINIT */
  logic ph1 = 1'b0, ph2 = 1'b0, ph1e = 1'b0;
  /* verilator lint_off UNUSEDSIGNAL */
  logic ph2e = 1'b0;
  /* verilator lint_on UNUSEDSIGNAL */
  /* verilator lint_on PROCASSINIT */

  real vin_sample, vo_sample;  // taken at the ph1e fall
  real q1, q2;  // differential charge on CA and CB, in units times V
  real v1_from, v1_to, v1_since;  // OTA 1 trajectory, since in s
  real vo_from, vo_to, vo_since;  // OTA 2 trajectory
  real vo;

  function automatic bit finite(real value);
    return (value - value) == 0.0;
  endfunction

  function automatic real now();
    return 1.0e-9 * $realtime;
  endfunction

  // OTA
  function automatic real ota_input(real vout);
    real ratio = vout / VCLIP;
    return VOS + VCLIP / A0 * 0.5 * $ln((1.0 + ratio) / (1.0 - ratio));
  endfunction

  // Bisection for the output that balances the charge equation
  // c_total * (-ota_input(v)) - c_feedback * v = charge, whose left side falls monotonically in v.
  function automatic real balance(real c_total, real c_feedback, real charge);
    real low = -CLIP_EDGE * VCLIP;
    real high = CLIP_EDGE * VCLIP;
    real middle;
    for (int index = 0; index < SOLVE_STEPS; index++) begin
      middle = 0.5 * (low + high);
      if (-c_total * ota_input(middle) - c_feedback * middle > charge) low = middle;
      else high = middle;
    end
    return 0.5 * (low + high);
  endfunction

  // Slew at rate until the error is rate * tau, then settle exponentially with tau.
  function automatic real settle(real from, real to, real elapsed, real tau, real rate);
    real error = to - from;
    real size = error < 0.0 ? -error : error;
    real direction = error < 0.0 ? -1.0 : 1.0;
    real linear = rate * tau;
    real slewing = (size - linear) / rate;
    if (elapsed <= 0.0) return from;
    if (size <= linear) return to - error * $exp(-elapsed / tau);
    if (elapsed < slewing) return from + direction * rate * elapsed;
    return to - direction * linear * $exp(-(elapsed - slewing) / tau);
  endfunction

  function automatic real v1_now();
    return settle(v1_from, v1_to, now() - v1_since, TAU1, SR1);
  endfunction

  function automatic real vo_now();
    return settle(vo_from, vo_to, now() - vo_since, TAU2, SR2);
  endfunction

  // PARAMETERS AND START STATE
  initial begin
    if (CA_UNITS <= 0 || CB_UNITS <= 0 || K1_UNITS <= 0 || K4_UNITS <= 0 || K5_UNITS <= 0 || K6_UNITS <= 0)
      $fatal(1, "fossa: every unit count must be positive");
    if (!finite(A0) || !finite(VOS) || !finite(VCLIP) || !finite(VOCM) || !finite(TAU1) || !finite(TAU2)
        || !finite(SR1) || !finite(SR2) || !finite(T_PHASE) || !finite(T_GAP) || !finite(T_LEAD))
      $fatal(1, "fossa: a real parameter is missing or not finite");
    if (A0 <= 0.0 || VCLIP <= 0.0 || TAU1 <= 0.0 || TAU2 <= 0.0 || SR1 <= 0.0 || SR2 <= 0.0
        || T_GAP <= 0.0 || T_LEAD <= 0.0)
      $fatal(1, "fossa: A0, VCLIP, TAU1, TAU2, SR1, SR2, T_GAP and T_LEAD must be positive");
    if (T_LEAD >= T_PHASE)
      $fatal(1, "fossa: T_LEAD %g s is not shorter than T_PHASE %g s", T_LEAD, T_PHASE);

    vin_sample = 0.0;
    vo_sample = 0.0;
    q1 = -CA * ota_input(0.0);
    q2 = -CB * ota_input(0.0);
    v1_from = 0.0;
    v1_to = 0.0;
    v1_since = 0.0;
    vo_from = 0.0;
    vo_to = 0.0;
    vo_since = 0.0;
    forever begin
      vo = vo_now();
      #(UPDATE_STEP);
    end
  end

  // CLOCK GENERATOR
  always @(posedge clk or negedge clk) begin
    if (clk === 1'b1) begin
      ph2e <= #(FALL_EARLY) 1'b0;
      ph2 <= #(FALL) 1'b0;
      ph1 <= #(RISE) 1'b1;
      ph1e <= #(RISE) 1'b1;
    end else if (clk === 1'b0) begin
      ph1e <= #(FALL_EARLY) 1'b0;
      ph1 <= #(FALL) 1'b0;
      ph2 <= #(RISE) 1'b1;
      ph2e <= #(RISE) 1'b1;
    end
  end

  // Each edge below updates several reals in order, so blocking assignments are intended.
  /* verilator lint_off BLKSEQ */

  // K1 AND K6 SAMPLES
  always @(negedge ph1e) begin
    vin_sample = inp - inn;
    vo_sample = vo_now();
  end

  // OTA 1 INTEGRATES IN PH2
  always @(posedge ph2) begin
    v1_from = v1_now();
    v1_since = now();
    v1_to = balance(CA + K1 + K6, CA, q1 + K1 * vin_sample - K6 * vo_sample);
    q1 = CA * (-ota_input(v1_to) - v1_to);
  end

  // OTA 2 INTEGRATES IN PH1
  always @(posedge ph1) begin
    vo_from = vo_now();
    vo_since = now();
    vo_to = balance(CB + K4 + K5, CB + K4, q2 + K5 * v1_now());
    q2 = CB * (-ota_input(vo_to) - vo_to);
  end

  /* verilator lint_on BLKSEQ */

  // OUTPUTS
  assign outp = vcm + VOCM + 0.5 * vo;
  assign outn = vcm + VOCM - 0.5 * vo;

endmodule
