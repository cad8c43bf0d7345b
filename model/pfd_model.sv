// ----------------------------------------------------------------------------
// pfd_model.sv    tristate phase-frequency detector with reset overlap
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

// delays are computed at run time
// verilator lint_off ZERODLY

module pfd_model (
  input  logic rstb,
  input  logic refd,
  input  logic fb,
  output logic up,
  output logic dn
);

  import kaitrim_params::*;

  // inputs as the flip-flops see them, skewed by pfd_skew
  logic ref_seen = 0;
  logic fb_seen  = 0;

  initial begin
    wait (loaded);
    up = 0;
    dn = 0;
  end

  always @(refd) begin
    if (refd) ref_seen <= #((pfd_skew > 0.0 ? pfd_skew : 0.0) * 1e12) 1'b1;
    else      ref_seen <= #((pfd_skew > 0.0 ? pfd_skew : 0.0) * 1e12) 1'b0;
  end

  always @(fb) begin
    if (fb) fb_seen <= #((pfd_skew < 0.0 ? -pfd_skew : 0.0) * 1e12) 1'b1;
    else    fb_seen <= #((pfd_skew < 0.0 ? -pfd_skew : 0.0) * 1e12) 1'b0;
  end

  // set and reset
  always @(negedge rstb) begin
    up = 0;
    dn = 0;
  end

  always @(posedge ref_seen) begin
    assert (!$isunknown(rstb)) else $error("pfd_model: RSTB unknown");
    if (rstb) up = 1;
  end

  always @(posedge fb_seen) begin
    assert (!$isunknown(rstb)) else $error("pfd_model: RSTB unknown");
    if (rstb) dn = 1;
  end

  // overlap: both outputs clear pfd_reset after both are high
  initial begin
    wait (loaded);
    forever begin
      wait (up && dn);
      #(pfd_reset * 1e12);
      up = 0;
      dn = 0;
    end
  end

endmodule
