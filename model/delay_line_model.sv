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

  initial begin
    wait (loaded);
    dlo = 1;
  end

  // The line inverts, and each edge takes half the ring period less the mux's
  // own delay, taken at the control voltage of the moment it enters. Rising
  // and falling edges go through separate assignments, because Verilator
  // keeps one pending event for each, and a short phase must not lose one.
  always @(out or en or ready) begin
    real delay;
    realtime arrival;
    assert (!$isunknown({en, ready, out, band})) else $error("delay_line_model: input unknown");
    if (en && ready) begin
      delay = 0.5 * period(int'(band), vctrl) - mux_delay;
      assert (delay > 0.0) else $fatal(1, "delay_line_model: ring period %g s shorter than the mux", period(int'(band), vctrl));
      arrival = $realtime + delay * 1e12;
      assert (arrival > last)
        else $error("delay_line_model: edge at %t overtakes the one at %t", arrival, last);
      last = arrival;
      if (out) dlo <= #(delay * 1e12) 1'b0;
      else     dlo <= #(delay * 1e12) 1'b1;
    end
  end

endmodule
