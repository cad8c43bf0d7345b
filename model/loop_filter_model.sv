// ----------------------------------------------------------------------------
// loop_filter_model.sv    loop capacitor integrating the pump current
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

// delays are computed at run time
// verilator lint_off ZERODLY

module loop_filter_model (
  input  real  current,
  input  logic tie,
  input  real  vtie,
  input  real  kick,
  input  logic kicked,
  output real  vctrl
);

  import kaitrim_params::*;

  // Steps are sized for at most 1 mV each, so that blocks reading VCTRL
  // between pump events see it within that. A new current cuts a step short,
  // since the step was sized for the old one.
  localparam real STEP_VOLTS = 1e-3;
  localparam real STEP_MIN   = 1e-12;
  localparam real STEP_MAX   = 100e-9;

  // PRESET pulls VCTRL to VMID through its switch with this time constant,
  // which is not fitted. An instant tie would let the delay line's next edge
  // overtake one already in flight.
  localparam real TIE_TAU    = 2e-9;

  real         held = 0.0;
  logic        tied = 0;
  realtime     last = 0;
  int unsigned wake = 0;

  // VCTRL starts at VMID, or at +vctrl0 (V) where a run starts from a state
  initial begin
    string text;
    wait (loaded);
    vctrl = vmid;
    if ($value$plusargs("vctrl0=%s", text)) begin
      if (!is_number(text)) $fatal(1, "loop_filter_model: +vctrl0=%s is not a number", text);
      void'($sscanf(text, "%f", vctrl));
      if (!(vctrl > 0.0 && vctrl < vdd)) $fatal(1, "loop_filter_model: +vctrl0=%s outside the rails", text);
    end
  end

  task automatic advance();
    real span;
    span = ($realtime - last) * 1e-12;
    last = $realtime;
    if (tied) vctrl = vtie + (vctrl - vtie) * $exp(-span / TIE_TAU);
    else vctrl = vctrl + held * span / c_filter;
    assert (vctrl >= 0.0 && vctrl <= vdd)
      else $error("loop_filter_model: VCTRL %g V outside the rails", vctrl);
  endtask

  task automatic update();
    advance();
    tied = tie;
    held = current;
  endtask

  always @(current or tie or vtie) begin
    update();
    wake++;
  end

  // charge of a detector event beyond the pump's pulses, added at once
  always @(kicked) begin
    advance();
    if (!tied) vctrl = vctrl + kick / c_filter;
    wake++;
  end

  // integration steps while a current flows or the preset pulls
  initial begin
    real step;
    wait (loaded);
    forever begin
      if (tied && (vctrl > vtie + 1e-6 || vctrl < vtie - 1e-6)) begin
        step = TIE_TAU * STEP_VOLTS / (vctrl > vtie ? vctrl - vtie : vtie - vctrl);
        step = step < STEP_MIN ? STEP_MIN : (step > TIE_TAU ? TIE_TAU : step);
      end else if (held != 0.0 && !tied) begin
        step = c_filter * STEP_VOLTS / (held > 0.0 ? held : -held);
        step = step < STEP_MIN ? STEP_MIN : (step > STEP_MAX ? STEP_MAX : step);
      end else begin
        step = 0.0;
      end
      if (step > 0.0) begin
        fork
          #(step * 1e12);
          @(wake);
        join_any
        disable fork;
        update();
      end else begin
        @(wake);
      end
    end
  end

endmodule
