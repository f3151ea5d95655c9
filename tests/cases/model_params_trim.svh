// Trim parameters typed in for the model tests, not read from a block run.
localparam int KT_UNITS = 1;
localparam real TRIM_V0 = 0.02e-3;
localparam real TRIM_VPOS = 164.5e-3;
localparam real TRIM_VNEG = -162.5e-3;
localparam real TRIM_R_TAP = 302.0e3;
localparam real TRIM_R_ZERO = 298.0e3;
localparam real TRIM_HOLD = 1.02e-12;
localparam real TRIM_SHARE = 0.162e-12;
