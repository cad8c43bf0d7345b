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
  logic        ref_seen = 0;
  logic        fb_seen  = 0;
  int unsigned clears   = 0;
  int unsigned cleared  = 0;

  initial begin
    wait (loaded);
    up = 0;
    dn = 0;
  end

  always @(refd) ref_seen <= #((pfd_skew > 0.0 ? pfd_skew : 0.0) * 1e12) refd;
  always @(fb)   fb_seen  <= #((pfd_skew < 0.0 ? -pfd_skew : 0.0) * 1e12) fb;

  // set, reset and overlap
  always @(negedge rstb) begin
    up = 0;
    dn = 0;
    clears++;
  end

  always @(posedge ref_seen) begin
    assert (!$isunknown(rstb)) else $error("pfd_model: RSTB unknown");
    if (rstb) begin
      up = 1;
      overlap();
    end
  end

  always @(posedge fb_seen) begin
    assert (!$isunknown(rstb)) else $error("pfd_model: RSTB unknown");
    if (rstb) begin
      dn = 1;
      overlap();
    end
  end

  task automatic overlap();
    if (up && dn) begin
      clears++;
      cleared <= #(pfd_reset * 1e12) clears;
    end
  endtask

  always @(cleared) begin
    if (cleared == clears) begin
      up = 0;
      dn = 0;
    end
  end

endmodule
