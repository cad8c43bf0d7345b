// ----------------------------------------------------------------------------
// charge_pump_model.sv    steered pump current, trim, preset and leakage
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

// delays are computed at run time
// verilator lint_off ZERODLY

module charge_pump_model (
  input  logic              pump_en,
  input  logic              ready,
  input  logic              up,
  input  logic              dn,
  input  logic        [4:0] icp,
  input  logic signed [5:0] trim,
  input  logic              preset,
  input  real               vctrl,
  output real               current,
  output logic              tie,
  output real               kick,
  output logic              kicked
);

  import kaitrim_params::*;

  // The current sources fade over 0.3 V and stop 0.1 V short of each rail.
  localparam real HEADROOM = 0.3;
  localparam real STOP     = 0.1;

  int unsigned enabled  = 0;
  int unsigned settled  = 0;
  logic        steering = 0;

  initial begin
    wait (loaded);
    current = 0.0;
    tie     = 0;
    kick    = 0.0;
    kicked  = 0;
  end

  // steering enable time
  always @(pump_en) begin
    assert (!$isunknown(pump_en)) else $error("charge_pump_model: PUMP_EN unknown");
    enabled++;
    if (pump_en) settled <= #(t_pump_en * 1e12) enabled;
    else steering = 0;
  end

  always @(settled) if (pump_en && settled == enabled) steering = 1;

  function automatic real room(real volts);
    real share;
    share = (volts - STOP) / HEADROOM;
    return share <= 0.0 ? 0.0 : (share >= 1.0 ? 1.0 : share);
  endfunction

  // net current into VCTRL
  always @(up or dn or icp or trim or preset or steering or ready or vctrl) begin
    real up_current, dn_current, unit, net;
    int  code;
    assert (!$isunknown({up, dn, icp, trim, preset, ready})) else $error("charge_pump_model: control unknown");
    assert (vctrl >= 0.0 && vctrl <= vdd)
      else $error("charge_pump_model: VCTRL %g V outside the rails", vctrl);
    code = int'(trim);
    unit = icp_units(icp) * icp_scale_at(vctrl);
    up_current = icp_up * unit * (1.0 + trim_step * (code > 0 ? code : 0));
    dn_current = icp_dn * unit * (1.0 + trim_step * (code < 0 ? -code : 0));
    if (steering && ready)
      net = (up ? up_current * room(vdd - vctrl) : 0.0) - (dn ? dn_current * room(vctrl) : 0.0);
    else
      net = leak * (leak > 0.0 ? room(vdd - vctrl) : room(vctrl));
    tie = preset && ready;
    current = net;
  end

  // Charge of a detector event beyond the pulses: once both UP and DN are high,
  // from FB less REFD at the pins, which is DN's rise less UP's with the
  // detector's path skew taken back out. The filter adds it at once.
  // Each rise is timed in the block that reads it, so the event's two times
  // never depend on the order in which blocks woken by the same edge run, and
  // an event gives one charge however its two rises fall. An event ends when
  // both outputs are low again.
  realtime up_at = 0;
  realtime dn_at = 0;
  logic    up_seen = 0;
  logic    dn_seen = 0;
  logic    armed = 1;

  always @(posedge up or posedge dn) begin
    real units, offset;
    if (up && !up_seen) begin
      up_at   = $realtime;
      up_seen = 1;
    end
    if (dn && !dn_seen) begin
      dn_at   = $realtime;
      dn_seen = 1;
    end
    if (up_seen && dn_seen && armed) begin
      armed = 0;
      if (steering && ready) begin
        units  = icp_units(icp) * icp_scale_at(vctrl);
        offset = (dn_at - up_at) * 1e-12 + pfd_skew;
        kick   = kick_charge(offset, units);
        kicked = !kicked;
      end
    end
  end

  always @(negedge up or negedge dn)
    if (!up && !dn) begin
      up_seen = 0;
      dn_seen = 0;
      armed   = 1;
    end

endmodule
