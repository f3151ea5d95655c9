// The model under test with the parameters of params.svh, shared by the testbenches.
  logic clk;
  real inp, inn, vcm;
  real outp, outn;

  fossa #(
    .CA_UNITS(CA_UNITS), .CB_UNITS(CB_UNITS), .K1_UNITS(K1_UNITS), .K4_UNITS(K4_UNITS),
    .K5_UNITS(K5_UNITS), .K6_UNITS(K6_UNITS), .A0(A0), .VOS(VOS), .VCLIP(VCLIP), .VOCM(VOCM),
    .TAU1(TAU1), .TAU2(TAU2), .SR1(SR1), .SR2(SR2), .T_PHASE(T_PHASE), .T_GAP(T_GAP), .T_LEAD(T_LEAD)
  ) dut (
    .clk(clk), .inp(inp), .inn(inn), .vcm(vcm), .outp(outp), .outn(outn)
  );
