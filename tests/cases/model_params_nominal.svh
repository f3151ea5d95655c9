// Model parameters typed in for the model tests, not read from a block run.
localparam int CA_UNITS = 20;
localparam int CB_UNITS = 20;
localparam int K1_UNITS = 6;
localparam int K4_UNITS = 11;
localparam int K5_UNITS = 8;
localparam int K6_UNITS = 6;
localparam real A0 = 1.0e4;
localparam real VOS = 1.5e-3;
localparam real VCLIP = 1.3;
localparam real VOCM = 3.0e-3;
localparam real TAU1 = 14.0e-9;
localparam real TAU2 = 17.0e-9;
localparam real SR1 = 60.0e6;
localparam real SR2 = 40.0e6;
localparam real T_PHASE = 3.5e-9;
localparam real T_GAP = 6.6e-9;
localparam real T_LEAD = 3.05e-9;
