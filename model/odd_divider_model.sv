// ----------------------------------------------------------------------------
// odd_divider_model.sv    divide by 3 or 5 at 50% duty
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

// delays are computed at run time
// verilator lint_off ZERODLY

module odd_divider_model (
  input  logic rstb,
  input  logic clk,
  input  logic sel5,
  output logic clko
);

  import kaitrim_params::*;

  int count = 0;

  initial begin
    wait (loaded);
    clko = 0;
  end

  // high from the rise of count 0 to the fall in the middle count
  always @(posedge clk or negedge rstb) begin
    assert (!$isunknown({rstb, sel5})) else $error("odd_divider_model: input unknown");
    if (!rstb) begin
      count = 0;
      clko  = 0;
    end else begin
      count = count >= (sel5 ? 4 : 2) ? 0 : count + 1;
      if (count == 0) clko <= #(FLOP_DELAY * 1e12) 1;
    end
  end

  always @(negedge clk) begin
    if (rstb && count == (sel5 ? 2 : 1)) clko <= #(FLOP_DELAY * 1e12) 0;
  end

endmodule
