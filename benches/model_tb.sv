// ----------------------------------------------------------------------------
// model_tb.sv    model runs for the model bench
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module model_tb;

  import kaitrim_params::*;

  localparam real REF_PERIOD = 20e-9;

  // ----------------------------------------------------------------------------
  // Reference
  // ----------------------------------------------------------------------------

  logic ref_clk = 0;
  real  ref_period = REF_PERIOD;
  int   cycle = 0;

  initial begin
    #(5e-9 * 1e12);
    forever begin
      ref_clk = 1;
      cycle++;
      #(0.5 * ref_period * 1e12);
      ref_clk = 0;
      #(0.5 * ref_period * 1e12);
    end
  end

  // ----------------------------------------------------------------------------
  // Model with codes from the testbench
  // ----------------------------------------------------------------------------

  logic              en = 0, pump_en = 0, rstb = 0, rstb_pfd = 0, preset = 0;
  logic              rstb_div = 0, oe = 0, oe_div = 0, sel5 = 0;
  logic        [1:0] sel = 0;
  logic        [4:0] n = 16, icp = 16;
  logic signed [5:0] trim = 0;
  logic        [2:0] band = 0;
  logic              early, qhi, qmid, qlo, clkout, clkdiv, injected;
  real               vctrl, phase_err, period_err;

  kaitrim_model model (.*);

  task automatic wait_cycles(int count);
    repeat (count) @(posedge ref_clk);
    #(CLOCK_TO_Q * 1e12);
  endtask

  // The slowest band that is still fast at VMID. A ring that starts slow by
  // more than the FB window loses its FB edge, and the detector then pairs
  // each reference edge with the next cycle's FB.
  function automatic int start_band(int ratio);
    int chosen;
    chosen = BANDS - 1;
    for (int b = BANDS - 1; b >= 0; b--)
      if (period(b, kaitrim_params::vmid) <= REF_PERIOD / ratio) chosen = b;
    return chosen;
  endfunction

  // ----------------------------------------------------------------------------
  // Fixed-code start
  // ----------------------------------------------------------------------------

  task automatic start(int ratio, int code);
    n    = 5'(ratio);
    icp  = 5'(ratio);
    band = 3'(code);
    wait_cycles(1);
    en = 1;
    wait_cycles(10);
    preset = 1;
    wait_cycles(2);
    preset = 0;
    rstb = 1;
    wait_cycles(1);
    rstb_pfd = 1;
    pump_en = 1;
  endtask

  // ----------------------------------------------------------------------------
  // Log
  // ----------------------------------------------------------------------------

  int log_file = 0;

  always @(posedge injected) begin
    if (log_file != 0)
      $fdisplay(log_file, "%0d %0d %.6e %.6e %.6e %0d %0d", cycle, n, vctrl, phase_err, period_err, band, trim);
  end

  initial begin
    string path;
    int ratio, cycles;
    load();
    if (!$value$plusargs("log=%s", path)) path = "model.log";
    if (!$value$plusargs("n=%d", ratio)) ratio = 16;
    if (!$value$plusargs("cycles=%d", cycles)) cycles = 100;
    log_file = $fopen(path, "w");
    if (log_file == 0) $fatal(1, "model_tb: cannot write %s", path);
    $fdisplay(log_file, "# cycle n vctrl phase_err period_err band trim");
    start(ratio, start_band(ratio));
    wait_cycles(cycles);
    $fclose(log_file);
    log_file = 0;
    $finish;
  end

endmodule
