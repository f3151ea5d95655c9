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
  parameter int KT_UNITS = 0,
  parameter real A0 = $sqrt(-1.0),       // V/V
  parameter real VOS1 = $sqrt(-1.0),     // V, input referred
  parameter real VOS2 = $sqrt(-1.0),     // V, input referred
  parameter real CUBIC1 = $sqrt(-1.0),   // 1/V^2, output law of OTA 1
  parameter real QUINTIC1 = $sqrt(-1.0), // 1/V^4
  parameter real SPAN1 = $sqrt(-1.0),    // V differential, where the law was fitted
  parameter real CUBIC2 = $sqrt(-1.0),   // 1/V^2, output law of OTA 2
  parameter real QUINTIC2 = $sqrt(-1.0), // 1/V^4
  parameter real SPAN2 = $sqrt(-1.0),    // V differential
  parameter real VOCM = $sqrt(-1.0),     // V, output common mode above vcm
  parameter real TAU1 = $sqrt(-1.0),     // s
  parameter real TAU2 = $sqrt(-1.0),     // s
  parameter real SR1 = $sqrt(-1.0),      // V/s
  parameter real SR2 = $sqrt(-1.0),      // V/s
  parameter real T_PHASE = $sqrt(-1.0),  // s, clk top to the fall of the ending phase
  parameter real T_GAP = $sqrt(-1.0),    // s, non-overlap
  parameter real T_LEAD = $sqrt(-1.0),   // s, early phase ahead of its phase
  parameter real TRIM_V0 = $sqrt(-1.0),     // V, trimp - trimn of fossa_trim at code 0
  parameter real TRIM_VPOS = $sqrt(-1.0),   // V, at code +63
  parameter real TRIM_VNEG = $sqrt(-1.0),   // V, at code -63
  parameter real TRIM_R_TAP = $sqrt(-1.0),  // Ohm, output resistance of the side on the ladder's tap
  parameter real TRIM_R_ZERO = $sqrt(-1.0), // Ohm, of the side on vcm
  parameter real TRIM_HOLD = $sqrt(-1.0),   // F, hold capacitance of each trim output
  parameter real TRIM_SHARE = $sqrt(-1.0)   // F, bottom plate of the trim unit with its wiring
) (
  input logic clk,
  input logic [6:0] trim,  // static code, sign and magnitude, trim[6] the sign
  input real inp,
  input real inn,
  input real vcm,
  output real outp,
  output real outn
);

  // SETTINGS
  localparam real UPDATE_STEP = 1.0;  // ns
  localparam int SOLVE_STEPS = 80;
  // The law does not clip, so the solver is bounded only well beyond any swing of the supply.
  localparam real OUTPUT_BOUND = 16.0;  // V differential

  // CAPACITORS IN UNITS
  localparam real CA = CA_UNITS;
  localparam real CB = CB_UNITS;
  localparam real K1 = K1_UNITS;
  localparam real K4 = K4_UNITS;
  localparam real K5 = K5_UNITS;
  localparam real K6 = K6_UNITS;
  localparam real KT = KT_UNITS;
  localparam real TRIM_FULL = 63.0;

  // CLOCK DELAYS IN NS
  localparam real FALL_EARLY = 1.0e9 * (T_PHASE - T_LEAD);
  localparam real FALL = 1.0e9 * T_PHASE;
  localparam real RISE = 1.0e9 * (T_PHASE + T_GAP);

  // The phases start low before the first clock top, so no testbench sees them unknown.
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
  real trim_p, trim_n, trim_since;  // V above vcm on each hold capacitor, at trim_since in s
  bit trim_attached;  // the trim unit's bottom plate is on the trim outputs (ph1)
  real trim_sample;  // differential, taken at the ph1e fall
  real ph1_rise_at, ph1_fall_at;  // s
  real trim_loss;  // steady-state fraction of the tap side's voltage that the unit does not sample

  function automatic bit finite(real value);
    return (value - value) == 0.0;
  endfunction

  function automatic real now();
    return 1.0e-9 * $realtime;
  endfunction

  // OTA
  // Input that holds the output at vout: vout (1 + cubic vout^2 + quintic vout^4) / A0 within the span,
  // continued beyond it at the slope at its ends.
  function automatic real ota_input(real vout, real vos, real cubic, real quintic, real span);
    real held = vout > span ? span : (vout < -span ? -span : vout);
    real square = held * held;
    real slope = 1.0 + 3.0 * cubic * square + 5.0 * quintic * square * square;
    return vos + (held * (1.0 + cubic * square + quintic * square * square) + slope * (vout - held)) / A0;
  endfunction

  function automatic real ota1_input(real vout);
    return ota_input(vout, VOS1, CUBIC1, QUINTIC1, SPAN1);
  endfunction

  function automatic real ota2_input(real vout);
    return ota_input(vout, VOS2, CUBIC2, QUINTIC2, SPAN2);
  endfunction

  // Least slope of the law within the span, relative to 1/A0; the law must rise everywhere.
  function automatic real slope_floor(real cubic, real quintic, real span);
    real top = span * span;
    real vertex = quintic != 0.0 ? -3.0 * cubic / (10.0 * quintic) : -1.0;
    real least = 1.0 + 3.0 * cubic * top + 5.0 * quintic * top * top;
    real middle = 1.0 + 3.0 * cubic * vertex + 5.0 * quintic * vertex * vertex;
    if (least > 1.0) least = 1.0;
    if (vertex > 0.0 && vertex < top && middle < least) least = middle;
    return least;
  endfunction

  // Bisection for the output that balances the charge equation
  // c_total * (-ota_input(v)) - c_feedback * v = charge, whose left side falls monotonically in v.
  function automatic real balance(int ota, real c_total, real c_feedback, real charge);
    real low = -OUTPUT_BOUND;
    real high = OUTPUT_BOUND;
    real middle, needed;
    for (int index = 0; index < SOLVE_STEPS; index++) begin
      middle = 0.5 * (low + high);
      needed = ota == 1 ? ota1_input(middle) : ota2_input(middle);
      if (-c_total * needed - c_feedback * middle > charge) low = middle;
      else high = middle;
    end
    middle = 0.5 * (low + high);
    if (middle > 0.999 * OUTPUT_BOUND || middle < -0.999 * OUTPUT_BOUND)
      $fatal(1, "fossa: OTA %0d output beyond %g V at %t", ota, OUTPUT_BOUND, $realtime);
    return middle;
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

  // TRIM
  // trimp - trimn of fossa_trim, linear in the magnitude between code 0 and the full code of its sign
  function automatic real trim_voltage();
    real full = trim[6] ? TRIM_VNEG : TRIM_VPOS;
    int magnitude = {26'd0, trim[5:0]};
    return TRIM_V0 + (full - TRIM_V0) * magnitude / TRIM_FULL;
  endfunction

  // The sign bit puts the ladder's tap on trimn for positive codes and on trimp for negative ones. The side on
  // the tap carries the whole trim voltage, and the other side stays at vcm through its matched path.
  function automatic real trim_source(bit positive_side);
    if (positive_side) return trim[6] ? trim_voltage() : 0.0;
    return trim[6] ? 0.0 : -trim_voltage();
  endfunction

  function automatic real trim_resistance(bit positive_side);
    return (positive_side == trim[6]) ? TRIM_R_TAP : TRIM_R_ZERO;
  endfunction

  // Each hold capacitor recovers toward its source through the output resistance, with the unit's bottom plate
  // in parallel while it is attached.
  function automatic real trim_now(bit positive_side);
    real held = positive_side ? trim_p : trim_n;
    real source = trim_source(positive_side);
    real load = TRIM_HOLD + (trim_attached ? TRIM_SHARE : 0.0);
    return source + (held - source) * $exp(-(now() - trim_since) / (trim_resistance(positive_side) * load));
  endfunction

  // Fraction of a source behind resistance that the unit misses in steady state, from the times from the ph1
  // rise to the sample and to the ph1 fall, and the time without the unit. Each ph1 rise takes a fraction
  // SHARE / (HOLD + SHARE) of the held voltage, and what the period does not recover stays in the sample.
  function automatic real steady_loss(real resistance, real sampled, real attached, real detached);
    real kept = TRIM_HOLD / (TRIM_HOLD + TRIM_SHARE);
    real to_sample = $exp(-sampled / (resistance * (TRIM_HOLD + TRIM_SHARE)));
    real to_release = $exp(-attached / (resistance * (TRIM_HOLD + TRIM_SHARE)));
    real released = $exp(-detached / (resistance * TRIM_HOLD));
    return (1.0 - kept) * to_sample / (1.0 - kept * to_release * released);
  endfunction

  // PARAMETERS AND START STATE
  initial begin
    if (CA_UNITS <= 0 || CB_UNITS <= 0 || K1_UNITS <= 0 || K4_UNITS <= 0 || K5_UNITS <= 0 || K6_UNITS <= 0
        || KT_UNITS <= 0)
      $fatal(1, "fossa: every unit count must be positive");
    if (!finite(A0) || !finite(VOS1) || !finite(VOS2) || !finite(CUBIC1) || !finite(QUINTIC1) || !finite(SPAN1)
        || !finite(CUBIC2) || !finite(QUINTIC2) || !finite(SPAN2) || !finite(VOCM) || !finite(TAU1)
        || !finite(TAU2) || !finite(SR1) || !finite(SR2) || !finite(T_PHASE) || !finite(T_GAP) || !finite(T_LEAD))
      $fatal(1, "fossa: a real parameter is missing or not finite");
    if (A0 <= 0.0 || SPAN1 <= 0.0 || SPAN2 <= 0.0 || TAU1 <= 0.0 || TAU2 <= 0.0 || SR1 <= 0.0 || SR2 <= 0.0
        || T_GAP <= 0.0 || T_LEAD <= 0.0)
      $fatal(1, "fossa: A0, SPAN1, SPAN2, TAU1, TAU2, SR1, SR2, T_GAP and T_LEAD must be positive");
    if (slope_floor(CUBIC1, QUINTIC1, SPAN1) <= 0.0 || slope_floor(CUBIC2, QUINTIC2, SPAN2) <= 0.0)
      $fatal(1, "fossa: an OTA output law folds back within its span");
    if (T_LEAD >= T_PHASE)
      $fatal(1, "fossa: T_LEAD %g s is not shorter than T_PHASE %g s", T_LEAD, T_PHASE);
    if (!finite(TRIM_V0) || !finite(TRIM_VPOS) || !finite(TRIM_VNEG) || !finite(TRIM_R_TAP) || !finite(TRIM_R_ZERO)
        || !finite(TRIM_HOLD) || !finite(TRIM_SHARE))
      $fatal(1, "fossa: a trim parameter is missing or not finite");
    if (TRIM_R_TAP <= 0.0 || TRIM_R_ZERO <= 0.0 || TRIM_HOLD <= 0.0 || TRIM_SHARE <= 0.0)
      $fatal(1, "fossa: TRIM_R_TAP, TRIM_R_ZERO, TRIM_HOLD and TRIM_SHARE must be positive");

    vin_sample = 0.0;
    vo_sample = 0.0;
    q1 = -CA * ota1_input(0.0);
    q2 = -CB * ota2_input(0.0);
    v1_from = 0.0;
    v1_to = 0.0;
    v1_since = 0.0;
    vo_from = 0.0;
    vo_to = 0.0;
    vo_since = 0.0;
    trim_p = 0.0;
    trim_n = 0.0;
    trim_since = 0.0;
    trim_attached = 1'b0;
    trim_sample = 0.0;
    ph1_rise_at = -1.0;
    ph1_fall_at = -1.0;
    trim_loss = $sqrt(-1.0);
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

  // Each top below updates several reals in order, so blocking assignments are intended.
  /* verilator lint_off BLKSEQ */

  // TRIM UNIT ON THE HOLD CAPACITORS
  // Its bottom plate comes from vcm, so attaching it shares each hold capacitor's charge with a plate at zero.
  always @(posedge ph1) begin
    trim_p = trim_now(1'b1) * TRIM_HOLD / (TRIM_HOLD + TRIM_SHARE);
    trim_n = trim_now(1'b0) * TRIM_HOLD / (TRIM_HOLD + TRIM_SHARE);
    trim_since = now();
    trim_attached = 1'b1;
    ph1_rise_at = now();
  end

  always @(negedge ph1) begin
    trim_p = trim_now(1'b1);
    trim_n = trim_now(1'b0);
    trim_since = now();
    trim_attached = 1'b0;
    ph1_fall_at = now();
  end

  // K1, K6 AND TRIM SAMPLES
  always @(negedge ph1e) begin
    vin_sample = inp - inn;
    vo_sample = vo_now();
    trim_sample = trim_now(1'b1) - trim_now(1'b0);
    if (ph1_fall_at > 0.0 && ph1_rise_at > ph1_fall_at)
      trim_loss = steady_loss(TRIM_R_TAP, now() - ph1_rise_at, now() - ph1_rise_at + T_LEAD,
                              ph1_rise_at - ph1_fall_at);
  end

  // OTA 1 INTEGRATES IN PH2
  always @(posedge ph2) begin
    v1_from = v1_now();
    v1_since = now();
    v1_to = balance(1, CA + K1 + K6 + KT, CA, q1 + K1 * vin_sample + KT * trim_sample - K6 * vo_sample);
    q1 = CA * (-ota1_input(v1_to) - v1_to);
  end

  // OTA 2 INTEGRATES IN PH1
  always @(posedge ph1) begin
    vo_from = vo_now();
    vo_since = now();
    vo_to = balance(2, CB + K4 + K5, CB + K4, q2 + K5 * v1_now());
    q2 = CB * (-ota2_input(vo_to) - vo_to);
  end

  /* verilator lint_on BLKSEQ */

  // OUTPUTS
  assign outp = vcm + VOCM + 0.5 * vo;
  assign outn = vcm + VOCM - 0.5 * vo;

endmodule
