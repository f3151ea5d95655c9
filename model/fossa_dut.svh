// Bench clock and levels, and the model under test with the parameters of params.svh.
  localparam real CLOCK_PERIOD = 500.0;  // ns
  localparam real SAMPLE_LEAD = 1.0;  // ns before the ph1 fall, as the transistor benches read
  localparam real VCM = 1.5;

  logic clk;
  logic [6:0] trim;
  real inp, inn, vcm;
  real outp, outn;

  `define FOSSA_PARAMETERS \
    .CA_UNITS(CA_UNITS), .CB_UNITS(CB_UNITS), .K1_UNITS(K1_UNITS), .K4_UNITS(K4_UNITS), \
    .K5_UNITS(K5_UNITS), .K6_UNITS(K6_UNITS), .KT_UNITS(KT_UNITS), .A0(A0), .VOS1(VOS1), .VOS2(VOS2), \
    .CUBIC1(CUBIC1), .QUINTIC1(QUINTIC1), .SPAN1(SPAN1), .CUBIC2(CUBIC2), .QUINTIC2(QUINTIC2), .SPAN2(SPAN2), \
    .VOCM(VOCM), .TAU1(TAU1), .TAU2(TAU2), .SR1(SR1), .SR2(SR2), .T_PHASE(T_PHASE), .T_GAP(T_GAP), \
    .T_LEAD(T_LEAD), .TRIM_V0(TRIM_V0), .TRIM_VPOS(TRIM_VPOS), .TRIM_VNEG(TRIM_VNEG), \
    .TRIM_R_TAP(TRIM_R_TAP), .TRIM_R_ZERO(TRIM_R_ZERO), .TRIM_HOLD(TRIM_HOLD), .TRIM_SHARE(TRIM_SHARE)

  fossa #(`FOSSA_PARAMETERS) dut (
    .clk(clk), .trim(trim), .inp(inp), .inn(inn), .vcm(vcm), .outp(outp), .outn(outn)
  );

  // END-OF-PH1 SAMPLE, SAMPLE_LEAD before each ph1 fall
  real sample_time, vin_sample, vo_sample;
  bit sampled;

  /* verilator lint_off BLKSEQ */
  always @(negedge clk) begin
    #(1.0e9 * T_PHASE - SAMPLE_LEAD);
    sample_time = $realtime;
    vin_sample = inp - inn;
    vo_sample = outp - outn;
    sampled = 1'b1;
  end
  /* verilator lint_on BLKSEQ */

  // Called at each ph1 fall, which must come exactly SAMPLE_LEAD after its sample.
  task automatic take_sample();
    real late = $realtime - sample_time - SAMPLE_LEAD;
    if (!sampled || late > 1.0e-3 || late < -1.0e-3)
      $fatal(1, "ph1 fell at %t, not %g ns after a sample", $realtime, SAMPLE_LEAD);
    sampled = 1'b0;
  endtask
