// ----------------------------------------------------------------------------
// output_buffer_model.sv    CLKOUT gate with synchronised OE
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

// delays are computed at run time
// verilator lint_off ZERODLY

module output_buffer_model (
  input  logic oe,
  input  logic in,
  output logic clkout
);

  import kaitrim_params::*;

  logic [1:0] sync   = 0;
  logic       enable = 0;

  initial begin
    wait (loaded);
    clkout = 0;
  end

  always @(posedge in) sync <= {sync[0], oe};

  // clock gate: enable latched while IN is low
  always @(in or sync) begin
    assert (!$isunknown({oe, in})) else $error("output_buffer_model: input unknown");
    if (!in) enable = sync[1];
    if (in && enable) clkout <= #(BUFFER * 1e12) 1'b1;
    else              clkout <= #(BUFFER * 1e12) 1'b0;
  end

endmodule
