// Self-checking testbench of the FOSSA model against its ideal z-domain response.
`timescale 1ns/1ps

module fossa_tb;
  `include "params.svh"
  `include "fossa_dut.svh"

  // SETTINGS
  localparam real CHECK_STEP = 0.5;  // ns
  localparam real WINDOW = 40000.0;  // ns of each input level
  localparam real STEP_AT = 40100.0;  // ns, in ph2, away from every sampling edge
  localparam real STEP = 0.2;  // V differential
  localparam real DC_GAIN_LIMIT_DB = 0.3;  // the specification's DC gain window
  localparam int TRIM_UP = 45;  // codes of the two trimmed copies, unequal so that a swap of the full codes shows
  localparam int TRIM_DOWN = -21;
  localparam real TRIM_TOLERANCE = 1.0e-3;  // of the expected shift, beside the finite gain

  // IDEAL RESPONSE
  localparam real CA = CA_UNITS;
  localparam real CB = CB_UNITS;
  localparam real K1 = K1_UNITS / CA;
  localparam real K6 = K6_UNITS / CA;
  localparam real KT = KT_UNITS / CA;
  localparam real K4 = K4_UNITS / CB;
  localparam real K5 = K5_UNITS / CB;
  localparam real IDEAL_DC = K1 * K5 / ((1.0 + K4) + (K5 * K6 - K4 - 2.0) + 1.0);  // H(z = 1)

  // TOLERANCES
  // The finite gain A0 lowers the DC gain by this fraction. The step response
  // overshoots that first-order error by about 30%, so it is allowed twice.
  localparam real GAIN_ERROR =
      (K1_UNITS + K6_UNITS + KT_UNITS) * (K4_UNITS + (K4_UNITS + K5_UNITS) / A0) / (K5_UNITS * K6_UNITS * A0);
  localparam real SWING = 2.0 * STEP * IDEAL_DC;
  localparam real SETTLE_TIME = 1.0e-9 * (0.5 * CLOCK_PERIOD) - T_GAP - T_LEAD;  // s, shortest phase in use
  localparam real TAU = TAU1 > TAU2 ? TAU1 : TAU2;
  localparam real SLEW_RATE = SR1 < SR2 ? SR1 : SR2;
  localparam real MOVE = SWING * (1.0 + K4 / K5);  // largest move of either OTA output in one phase

  real clock_edge;
  int samples;
  real baseline, response, plus_level, minus_level, tolerance, residual;
  real ideal_v1, ideal_vo;
  real up_sample, down_sample, up_shift, down_shift;

  function automatic bit finite(real value);
    return (value - value) == 0.0;
  endfunction

  function automatic real magnitude(real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic logic [6:0] trim_code(int code);
    return {code < 0, 6'(code < 0 ? -code : code)};
  endfunction

  // trimp - trimn at a code, from the block parameters
  function automatic real trim_voltage(int code);
    real full = code < 0 ? TRIM_VNEG : TRIM_VPOS;
    return TRIM_V0 + (full - TRIM_V0) * magnitude(code) / 63.0;
  endfunction

  // The model computes what its trim unit loses to the hold capacitor's charge sharing in steady state.
  task automatic check_trim(int code, real shift, real loss);
    real ideal = KT / K6 * trim_voltage(code);
    real expected = ideal * (1.0 - loss);
    real allowed = (2.0 * GAIN_ERROR + TRIM_TOLERANCE) * magnitude(expected);
    if (!finite(loss) || loss <= 0.0 || loss >= 0.5)
      $fatal(1, "trim loading: the model loses %g of the trim voltage at code %0d", loss, code);
    if (shift * ideal <= 0.0)
      $fatal(1, "trim sign: code %0d moves the output by %g V, expected %g V", code, shift, expected);
    if (magnitude(shift - expected) > allowed)
      $fatal(1, "trim shift: code %0d moves the output by %g V, expected %g V within %g V (ideal %g V)", code,
             shift, expected, allowed, ideal);
  endtask

  // Error left after one phase of slewing and settling from a move of size.
  function automatic real leftover(real size);
    real linear = SLEW_RATE * TAU;
    if (size <= linear) return size * $exp(-SETTLE_TIME / TAU);
    return linear * $exp(-(SETTLE_TIME - (size - linear) / SLEW_RATE) / TAU);
  endfunction

  task automatic check_delay(string edge_name, real expected);
    if (magnitude($realtime - clock_edge - 1.0e9 * expected) > 1.0e-3)
      $fatal(1, "%s at %t, %g ns after the clk edge instead of %g ns", edge_name, $realtime,
             $realtime - clock_edge, 1.0e9 * expected);
  endtask

  // TRIMMED COPIES, sampled with the untrimmed one
  real up_outp, up_outn, down_outp, down_outn;
  fossa #(`FOSSA_PARAMETERS) trimmed_up (
    .clk(clk), .trim(trim_code(TRIM_UP)), .inp(inp), .inn(inn), .vcm(vcm), .outp(up_outp), .outn(up_outn)
  );
  fossa #(`FOSSA_PARAMETERS) trimmed_down (
    .clk(clk), .trim(trim_code(TRIM_DOWN)), .inp(inp), .inn(inn), .vcm(vcm), .outp(down_outp), .outn(down_outn)
  );

  /* verilator lint_off BLKSEQ */
  always @(negedge clk) begin
    #(1.0e9 * T_PHASE - SAMPLE_LEAD);
    up_sample = up_outp - up_outn;
    down_sample = down_outp - down_outn;
  end
  /* verilator lint_on BLKSEQ */

  // CLOCK AND INPUT
  initial begin
    clk = 1'b0;
    trim = trim_code(0);
    vcm = VCM;
    inp = VCM;
    inn = VCM;
    sampled = 1'b0;
    samples = 0;
    ideal_v1 = 0.0;
    ideal_vo = 0.0;
    baseline = 0.0;
    plus_level = 0.0;
    minus_level = 0.0;
    residual = leftover(MOVE);
    tolerance = 2.0 * (GAIN_ERROR * SWING + residual);
    if (!finite(tolerance) || residual > GAIN_ERROR * SWING)
      $fatal(1, "settling leaves %g V after %g s, more than the finite gain explains", residual, SETTLE_TIME);
    forever #(0.5 * CLOCK_PERIOD) clk = ~clk;
  end

  initial begin
    #(STEP_AT);
    inp = VCM + 0.5 * STEP;
    inn = VCM - 0.5 * STEP;
    #(WINDOW);
    inp = VCM - 0.5 * STEP;
    inn = VCM + 0.5 * STEP;
  end

  // START TEST
  initial forever begin
    if (!finite(outp) || !finite(outn)) $fatal(1, "output not finite at %t: outp %g, outn %g", $realtime, outp, outn);
    if ($isunknown(dut.ph1) || $isunknown(dut.ph2)) $fatal(1, "phase unknown at %t", $realtime);
    #(CHECK_STEP);
  end

  // Each edge below updates several reals in order, so blocking assignments are intended.
  /* verilator lint_off BLKSEQ */

  // CLOCK VIEW
  always @(posedge clk or negedge clk) clock_edge = $realtime;

  always @(dut.ph1 or dut.ph2) if (dut.ph1 && dut.ph2) $fatal(1, "ph1 and ph2 overlap at %t", $realtime);

  always @(negedge dut.ph1e or negedge dut.ph2e) check_delay("early phase fall", T_PHASE - T_LEAD);
  always @(negedge dut.ph1 or negedge dut.ph2) check_delay("phase fall", T_PHASE);
  always @(posedge dut.ph1 or posedge dut.ph2 or posedge dut.ph1e or posedge dut.ph2e)
    check_delay("phase rise", T_PHASE + T_GAP);

  // CHECKS AT THE END OF PH1
  always @(negedge dut.ph1) begin
    take_sample();
    samples++;

    if (sample_time < STEP_AT) begin
      baseline = vo_sample;
      up_shift = up_sample - vo_sample;
      down_shift = down_sample - vo_sample;
    end else begin
      response = vo_sample - baseline;
      if (magnitude(ideal_vo) > tolerance && response * ideal_vo < 0.0)
        $fatal(1, "output sign: %g V against the ideal %g V at %t", response, ideal_vo, sample_time);
      if (magnitude(response - ideal_vo) > tolerance)
        $fatal(1, "step response at %t: %g V, ideal %g V, tolerance %g V", sample_time, response, ideal_vo,
               tolerance);
      if (sample_time < STEP_AT + WINDOW) plus_level = response;
      else minus_level = response;
    end

    // ideal difference equations, advanced to the next end of ph1
    ideal_v1 = ideal_v1 - K1 * vin_sample + K6 * ideal_vo;
    ideal_vo = (ideal_vo - K5 * ideal_v1) / (1.0 + K4);
  end

  /* verilator lint_on BLKSEQ */

  // DC GAIN AND SIGN
  initial begin
    real gain, gain_db;
    #(STEP_AT + 2.0 * WINDOW);
    if (samples < (STEP_AT + 2.0 * WINDOW) / CLOCK_PERIOD - 2.0)
      $fatal(1, "only %0d ends of ph1 in %g ns", samples, STEP_AT + 2.0 * WINDOW);
    if (plus_level <= 0.0)
      $fatal(1, "output sign: a positive input step of %g V gives %g V", STEP, plus_level);
    gain = (plus_level - minus_level) / (2.0 * STEP);
    gain_db = 20.0 * $log10(magnitude(gain));
    if (magnitude(gain / IDEAL_DC - 1.0) > 2.0 * GAIN_ERROR + residual / SWING)
      $fatal(1, "DC gain %g, ideal %g, allowed error %g from A0", gain, IDEAL_DC, 2.0 * GAIN_ERROR);
    if (magnitude(gain_db) > DC_GAIN_LIMIT_DB)
      $fatal(1, "DC gain %g dB outside +-%g dB", gain_db, DC_GAIN_LIMIT_DB);
    check_trim(TRIM_UP, up_shift, trimmed_up.trim_loss);
    check_trim(TRIM_DOWN, down_shift, trimmed_down.trim_loss);
    $display("PASS fossa_tb: DC gain %.6f (ideal %.6f), %0d samples within %.3g V of the ideal response", gain,
             IDEAL_DC, samples, tolerance);
    $display("fossa_tb: trim codes %0d and %0d move the output by %.5g and %.5g mV, %.3g%% below ideal",
             TRIM_UP, TRIM_DOWN, 1.0e3 * up_shift, 1.0e3 * down_shift, 100.0 * trimmed_up.trim_loss);
    $finish;
  end

endmodule
