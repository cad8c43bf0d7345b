// ----------------------------------------------------------------------------
// comparator_model.sv    clocked window comparator with input offset
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

// delays are computed at run time
// verilator lint_off ZERODLY

module comparator_model #(
  parameter string WHICH = "mid"
) (
  input  logic clk,
  input  real  inp,
  input  real  inn,
  output logic q
);

  import kaitrim_params::*;

  real offset;

  initial begin
    wait (loaded);
    case (WHICH)
      "hi":    offset = cmp_off_hi;
      "mid":   offset = cmp_off_mid;
      "lo":    offset = cmp_off_lo;
      default: $fatal(1, "comparator_model: no comparator %s", WHICH);
    endcase
    q = 0;
  end

  // Decides on CLK's rise and resets a little after its fall, so that a
  // capture on the fall sees the decision. A positive offset reads INP high.
  localparam real RESET = 50e-12;

  always @(clk) begin
    assert (!$isunknown(clk)) else $error("comparator_model: CLK unknown");
    if (clk) q <= #(DECIDE * 1e12) inp + offset > inn;
    else q <= #(RESET * 1e12) 0;
  end

endmodule
