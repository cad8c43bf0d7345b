// ----------------------------------------------------------------------------
// delay_line_model.sv    starved delay line, period against VCTRL and BAND
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

// delays are computed at run time
// verilator lint_off ZERODLY

module delay_line_model (
  input  logic       en,
  input  logic       ready,
  input  logic       out,
  input  logic [2:0] band,
  input  real        vctrl,
  output logic       dlo
);

  import kaitrim_params::*;

  realtime last = 0;

  // ----------------------------------------------------------------------------
  // Bias lag
  // ----------------------------------------------------------------------------

  // The stage currents follow VCTRL through the V-to-I's bias nodes, so the
  // period is taken at a copy of VCTRL passed through a first-order low-pass
  // of time constant line_lag. Each value of VCTRL is held until the next,
  // and the copy starts settled whenever the line starts.
  real     vlag = 0.0;
  real     vheld = 0.0;
  realtime held_at = 0;

  function automatic void follow();
    real span;
    span = ($realtime - held_at) * 1e-12;
    if (!(en && ready) || line_lag <= 0.0) vlag = vctrl;
    else if (span > 0.0) vlag = vheld + (vlag - vheld) * $exp(-span / line_lag);
    vheld = vctrl;
    held_at = $realtime;
  endfunction

  always @(vctrl) if (loaded) follow();

  // ----------------------------------------------------------------------------
  // Edges
  // ----------------------------------------------------------------------------

  initial begin
    wait (loaded);
    dlo = 1;
  end

  // The line inverts, and each edge takes half the ring period less the mux's
  // own delay, at the lagged control voltage of the moment it enters. Rising
  // and falling edges go through two separate if statements, not one if/else,
  // since version 5.046 of Verilator keeps one pending event for the two
  // branches of an if/else, so a short phase lost its edge (design notes,
  // "Edge lost on a short phase").
  always @(out or en or ready) begin
    real delay;
    realtime arrival;
    assert (!$isunknown({en, ready, out, band})) else $error("delay_line_model: input unknown");
    if (loaded) follow();
    if (en && ready) begin
      delay = 0.5 * period(int'(band), vlag) - mux_delay;
      assert (delay > 0.0) else $fatal(1, "delay_line_model: ring period %g s shorter than the mux", period(int'(band), vlag));
      arrival = $realtime + delay * 1e12;

      // A band switch or a line restart can shorten the delay enough for an
      // edge to catch the one ahead of it. The line then swallows the pulse
      // between them, so the later edge leaves together with the earlier one
      // and the two cancel.
      if (arrival <= last) begin
        arrival = last;
        delay = (last - $realtime) * 1e-12;
      end
      last = arrival;
      if (out)  dlo <= #(delay * 1e12) 1'b0;
      if (!out) dlo <= #(delay * 1e12) 1'b1;
    end
  end

endmodule
