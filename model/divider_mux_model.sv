// ----------------------------------------------------------------------------
// divider_mux_model.sv    CLKDIV select and its synchronised gate
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

// delays are computed at run time
// verilator lint_off ZERODLY

module divider_mux_model (
  input  logic       rstb,
  input  logic       oe,
  input  logic       clk,
  input  logic       clko35,
  input  logic [1:0] sel,
  output logic       clkdiv
);

  import kaitrim_params::*;

  logic       half   = 0;
  logic       chosen;
  logic [1:0] sync   = 0;
  logic       enable = 0;

  initial begin
    wait (loaded);
    clkdiv = 0;
  end

  always @(posedge clk or negedge rstb) begin
    if (!rstb) half = 0;
    else half <= #(FLOP_DELAY * 1e12) !half;
  end

  always_comb begin
    case (sel)
      2'd0:    chosen = clk;
      2'd1:    chosen = half;
      default: chosen = clko35;
    endcase
  end

  always @(posedge chosen) sync <= {sync[0], oe};

  // clock gate: enable latched while the chosen clock is low
  always @(chosen or sync) begin
    assert (!$isunknown({rstb, oe, sel})) else $error("divider_mux_model: input unknown");
    if (!chosen) enable = sync[1];
    if (chosen && enable) clkdiv <= #(BUFFER * 1e12) 1'b1;
    else                  clkdiv <= #(BUFFER * 1e12) 1'b0;
  end

endmodule
