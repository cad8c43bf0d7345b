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
  output real  vctrl
);

  import kaitrim_params::*;

  // Steps are sized for at most 1 mV each, so that blocks reading VCTRL
  // between pump events see it within that.
  localparam real STEP_VOLTS = 1e-3;
  localparam real STEP_MIN   = 1e-12;
  localparam real STEP_MAX   = 100e-9;

  real         held  = 0.0;
  logic        tied  = 0;
  realtime     last  = 0;
  int unsigned wake  = 0;

  initial begin
    load();
    vctrl = vmid;
  end

  task automatic advance();
    real span;
    span = ($realtime - last) * 1e-12;
    last = $realtime;
    vctrl = vctrl + held * span / c_filter;
    assert (vctrl >= 0.0 && vctrl <= vdd)
      else $error("loop_filter_model: VCTRL %g V outside the rails", vctrl);
  endtask

  // PRESET holds VCTRL at VMID while it is high
  always @(current or tie or vtie) begin
    if (tied) begin
      vctrl = vtie;
      last = $realtime;
    end else begin
      advance();
    end
    tied = tie;
    if (tied) vctrl = vtie;
    held = current;
    wake++;
  end

  // integration steps while a current flows
  initial forever begin
    real step;
    if (held != 0.0 && !tied) begin
      step = c_filter * STEP_VOLTS / (held > 0.0 ? held : -held);
      step = step < STEP_MIN ? STEP_MIN : (step > STEP_MAX ? STEP_MAX : step);
      #(step * 1e12);
      advance();
    end else begin
      @(wake);
    end
  end

endmodule
