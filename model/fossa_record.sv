// Sine record of the FOSSA model, one line per end of ph1, for the model bench.
`timescale 1ns/1ps

module fossa_record;
  `include "params.svh"
  `include "fossa_dut.svh"

  // SETTINGS
  localparam real INPUT_STEP = 0.5;  // ns
  localparam real PI = 3.14159265358979323846;

  real frequency, amplitude, start, stop;  // Hz, V differential peak, s, s
  int code;  // signed trim code
  string path;
  int file;
  int lines;

  // SETTINGS FROM THE COMMAND LINE
  initial begin
    if (!$value$plusargs("frequency=%f", frequency)) $fatal(1, "no +frequency=");
    if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "no +amplitude=");
    if (!$value$plusargs("start=%f", start)) $fatal(1, "no +start=");
    if (!$value$plusargs("stop=%f", stop)) $fatal(1, "no +stop=");
    if (!$value$plusargs("record=%s", path)) $fatal(1, "no +record=");
    if (!$value$plusargs("trim=%d", code)) $fatal(1, "no +trim=");
    if (!(frequency > 0.0) || !(amplitude >= 0.0) || !(start >= 0.0) || !(stop > start))
      $fatal(1, "bad sine: %g Hz, %g V, from %g s to %g s", frequency, amplitude, start, stop);
    if (code < -63 || code > 63) $fatal(1, "trim code %0d outside -63..63", code);
    trim = {code < 0, 6'(code < 0 ? -code : code)};
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "cannot write %s", path);
    $fwrite(file, "time vin vo\n");
    lines = 0;
    sampled = 1'b0;

    // the stop time comes from the command line
    /* verilator lint_off ZERODLY */
    #(1.0e9 * stop);
    /* verilator lint_on ZERODLY */
    $fclose(file);
    $display("fossa_record: %0d lines in %s", lines, path);
    $finish;
  end

  // CLOCK AND INPUT
  initial begin
    clk = 1'b0;
    forever #(0.5 * CLOCK_PERIOD) clk = ~clk;
  end

  initial begin
    real drive;
    vcm = VCM;
    forever begin
      drive = 0.0;
      if ($realtime >= 1.0e9 * start)
        drive = 0.5 * amplitude * $sin(2.0 * PI * frequency * (1.0e-9 * $realtime - start));
      inp = VCM + drive;
      inn = VCM - drive;
      #(INPUT_STEP);
    end
  end

  // RECORD
  // The line count follows each write at once, so the blocking increment is intended.
  /* verilator lint_off BLKSEQ */
  always @(negedge dut.ph1) begin
    take_sample();
    $fwrite(file, "%.15e %.15e %.15e\n", 1.0e-9 * sample_time, vin_sample, vo_sample);
    lines++;
  end
  /* verilator lint_on BLKSEQ */

endmodule
