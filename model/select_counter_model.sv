// ----------------------------------------------------------------------------
// select_counter_model.sv    divide-by-N count and injection window
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

// delays are computed at run time
// verilator lint_off ZERODLY

module select_counter_model (
  input  logic       rstb,
  input  logic       out,
  input  logic [4:0] n,
  output logic       selreq,
  output logic       fben
);

  import kaitrim_params::*;

  // -1 waits for the first edge after reset, which the mux injects
  int count = -1;

  initial begin
    wait (loaded);
    selreq = 1;
    fben   = 0;
  end

  always @(negedge rstb) begin
    count  = -1;
    selreq = 1;
    fben   = 0;
  end

  // window from cycle N-1 to the injected edge, a clock-to-Q after each
  always @(posedge out) begin
    assert (!$isunknown({rstb, n})) else $error("select_counter_model: input unknown");
    if (rstb) begin
      assert (n >= 8 && n <= 16) else $error("select_counter_model: N = %0d out of range", n);
      count = (count < 0 || count >= int'(n) - 1) ? 0 : count + 1;
      selreq <= #(clock_to_q * 1e12) count == int'(n) - 1;
      fben   <= #(clock_to_q * 1e12) count == int'(n) - 1;
    end
  end

endmodule
