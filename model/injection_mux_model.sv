// ----------------------------------------------------------------------------
// injection_mux_model.sv    reference injection, FB gate and REFD copy
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

// delays are computed at run time
// verilator lint_off ZERODLY

module injection_mux_model (
  input  logic rstb,
  input  logic ref_clk,
  input  logic dlo,
  input  logic selreq,
  input  logic fben,
  output logic out,
  output logic fb,
  output logic refd
);

  import kaitrim_params::*;

  logic sel       = 1;
  logic ref_last  = 0;
  logic dlo_last  = 1;
  logic fben_last = 0;
  logic fb_enable = 0;
  logic fb_passed = 0;

  initial begin
    wait (loaded);
    out  = 0;
    fb   = 0;
    refd = 0;
  end

  // Edges pass on the select as it stood before them. SEL is set only while
  // REF and DLO are both low and cleared only once both are high, so a change
  // of select never moves OUT. Each edge of each path has its own delayed
  // assignment in its own if statement, because a pending event is kept for
  // each statement, and an if with an else counts as one.
  always @(rstb or ref_clk or dlo or selreq or fben) begin
    assert (!$isunknown({rstb, ref_clk, dlo, selreq, fben})) else $error("injection_mux_model: input unknown");

    if (ref_clk != ref_last) begin
      if (sel && ref_clk)  out <= #((mux_delay + mux_skew) * 1e12) 1'b1;
      if (sel && !ref_clk) out <= #((mux_delay + mux_skew) * 1e12) 1'b0;
      if (ref_clk)  refd <= #(GATE_DELAY * 1e12) 1'b1;
      if (!ref_clk) refd <= #(GATE_DELAY * 1e12) 1'b0;
      ref_last = ref_clk;
    end

    if (dlo != dlo_last) begin
      if (!sel && dlo)  out <= #(mux_delay * 1e12) 1'b1;
      if (!sel && !dlo) out <= #(mux_delay * 1e12) 1'b0;
      if (dlo)  fb <= #(GATE_DELAY * 1e12) fb_enable;
      if (!dlo) fb <= #(GATE_DELAY * 1e12) 1'b0;
      if (dlo && fb_enable) fb_passed = 1;
      dlo_last = dlo;
    end

    // The window opens once FBEN has risen, at the ring's first low phase
    // after it. FBEN rises a clock-to-Q after OUT's rise, while DLO is still
    // high, so the DLO rise that follows is the one at the injection point.
    if (fben && !fben_last) begin
      assert (!rstb || (!fb_enable && !fb_passed))
        else $error("injection_mux_model: FBEN rose at %t with the last window still open", $realtime);
      assert (!rstb || dlo)
        else $error("injection_mux_model: FBEN rose at %t while DLO was low", $realtime);
    end
    fben_last = fben;

    // FB gate, one DLO rise a window however late it comes
    if (!rstb) begin
      fb_enable = 0;
      fb_passed = 0;
    end else if (!dlo) begin
      if (fb_passed)  fb_enable = 0;
      else if (fben)  fb_enable = 1;
    end
    if (!fben && !fb_enable) fb_passed = 0;

    if (!rstb) begin
      if (!sel && ref_clk != dlo) out <= #((mux_delay + mux_skew) * 1e12) ref_clk;
      sel = 1;
    end else if (selreq && !ref_clk && !dlo) begin
      sel = 1;
    end else if (ref_clk && dlo) begin
      sel = 0;
    end
  end

endmodule
