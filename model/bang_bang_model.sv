// ----------------------------------------------------------------------------
// bang_bang_model.sv    arbiter of DLO against REF at the injection point
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

// delays are computed at run time
// verilator lint_off ZERODLY

module bang_bang_model (
  input  logic rstb,
  input  logic ref_clk,
  input  logic dlo,
  input  logic selreq,
  output logic early
);

  import kaitrim_params::*;

  logic    armed    = 0;
  logic    ref_seen = 0;
  logic    dlo_seen = 0;
  realtime ref_at   = 0;
  realtime dlo_at   = 0;

  initial begin
    wait (loaded);
    early = 0;
  end

  // Armed while REF and DLO are both low in the injection window, decided
  // once both are high. DLO leading REF by bb_skew reads as balanced.
  always @(rstb or ref_clk or dlo or selreq) begin
    assert (!$isunknown({rstb, ref_clk, dlo, selreq})) else $error("bang_bang_model: input unknown");
    if (!rstb) begin
      armed = 0;
      early = 0;
    end else if (armed) begin
      if (ref_clk && !ref_seen) begin
        ref_seen = 1;
        ref_at   = $realtime;
      end
      if (dlo && !dlo_seen) begin
        dlo_seen = 1;
        dlo_at   = $realtime;
      end
      if (ref_seen && dlo_seen) begin
        armed = 0;
        early <= #(DECIDE * 1e12) (ref_at - dlo_at) * 1e-12 > bb_skew;
      end
    end else if (selreq && !ref_clk && !dlo) begin
      armed    = 1;
      ref_seen = 0;
      dlo_seen = 0;
    end
  end

endmodule
