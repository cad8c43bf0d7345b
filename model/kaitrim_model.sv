// ----------------------------------------------------------------------------
// kaitrim_model.sv    real-number model of the clock generator
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

// delays are computed at run time
// verilator lint_off ZERODLY

module kaitrim_model (
  input  logic              ref_clk,
  input  logic              en,
  input  logic              pump_en,
  input  logic              rstb,
  input  logic              rstb_pfd,
  input  logic              preset,
  input  logic              rstb_div,
  input  logic              oe,
  input  logic              oe_div,
  input  logic        [4:0] n,
  input  logic        [4:0] icp,
  input  logic signed [5:0] trim,
  input  logic        [2:0] band,
  input  logic              sel5,
  input  logic        [1:0] sel,
  output logic              early,
  output logic              qhi,
  output logic              qmid,
  output logic              qlo,
  output logic              clkout,
  output logic              clkdiv,
  output real               vctrl,
  output real               phase_err,
  output real               period_err,
  output logic              injected
);

  import kaitrim_params::*;

  logic ready, up, dn, tie, kicked, out, dlo, fb, refd, selreq, fben, clko35;
  real  current, kick, vmid_bias, vhi_bias, vlo_bias;

  // ----------------------------------------------------------------------------
  // Blocks
  // ----------------------------------------------------------------------------

  bias_model bias (.en, .ready, .vmid(vmid_bias), .vhi(vhi_bias), .vlo(vlo_bias));

  pfd_model detector (.rstb(rstb_pfd), .refd, .fb, .up, .dn);

  charge_pump_model pump (.pump_en, .ready, .up, .dn, .icp, .trim, .preset, .vctrl, .current, .tie, .kick, .kicked);

  loop_filter_model filter (.current, .tie, .vtie(vmid_bias), .kick, .kicked, .vctrl);

  delay_line_model line (.en, .ready, .out, .band, .vctrl, .dlo);

  injection_mux_model mux (.rstb, .ref_clk, .dlo, .selreq, .fben, .out, .fb, .refd);

  select_counter_model counter (.rstb, .out, .n, .selreq, .fben);

  bang_bang_model arbiter (.rstb, .ref_clk, .dlo, .selreq, .early);

  comparator_model #(.WHICH("hi"))  high   (.clk(ref_clk), .inp(vctrl), .inn(vhi_bias),  .q(qhi));
  comparator_model #(.WHICH("mid")) middle (.clk(ref_clk), .inp(vctrl), .inn(vmid_bias), .q(qmid));
  comparator_model #(.WHICH("lo"))  low    (.clk(ref_clk), .inp(vctrl), .inn(vlo_bias),  .q(qlo));

  output_buffer_model buffer (.oe, .in(out), .clkout);

  odd_divider_model odd (.rstb(rstb_div), .clk(out), .sel5, .clko(clko35));

  divider_mux_model divider (.rstb(rstb_div), .oe(oe_div), .clk(out), .clko35, .sel, .clkdiv);

  // ----------------------------------------------------------------------------
  // Controls
  // ----------------------------------------------------------------------------

  initial load();

  always @(ref_clk or en or pump_en or rstb or rstb_pfd or preset or rstb_div or oe or oe_div
           or n or icp or trim or band or sel5 or sel)
    assert (!$isunknown({ref_clk, en, pump_en, rstb, rstb_pfd, preset, rstb_div, oe, oe_div,
                         n, icp, trim, band, sel5, sel}))
      else $error("kaitrim_model: control unknown at %t", $realtime);

  // The divider select moves only while CLKDIV is gated or its counters reset.
  always @(sel or sel5) begin
    assert (!(rstb_div && oe_div) || $realtime == 0)
      else $error("kaitrim_model: divider select changed while CLKDIV runs");
    assert (!rstb_div || sel != 2'd2 || !sel5) else $error("kaitrim_model: SEL5 high for divide by 3");
  end

  // ----------------------------------------------------------------------------
  // Detector error
  // ----------------------------------------------------------------------------

  // FB less REFD at the detector's pins, paired within half a reference
  // period; a reference edge with no FB edge gives not-a-number.
  localparam real PAIRING = 10e-9;

  realtime refd_at   = 0;
  realtime fb_at     = 0;
  logic    refd_open = 0;
  logic    fb_open   = 0;

  initial phase_err = nan();

  always @(posedge refd) begin
    if (refd_open) phase_err = nan();
    if (fb_open && ($realtime - fb_at) * 1e-12 < PAIRING) begin
      phase_err = (fb_at - $realtime) * 1e-12;
      refd_open = 0;
    end else begin
      refd_open = 1;
    end
    fb_open = 0;
    refd_at = $realtime;
  end

  always @(posedge fb) begin
    if (refd_open && ($realtime - refd_at) * 1e-12 < PAIRING) begin
      phase_err = ($realtime - refd_at) * 1e-12;
      refd_open = 0;
      fb_open   = 0;
    end else begin
      if (refd_open) phase_err = nan();
      refd_open = 0;
      fb_open   = 1;
      fb_at     = $realtime;
    end
  end

  // ----------------------------------------------------------------------------
  // Injected-cycle period error
  // ----------------------------------------------------------------------------

  // The injected cycle ends on the edge that the window lets REF place. Its
  // period is compared with the mean of the N-1 ring cycles after it, and the
  // result is posted, with a pulse on INJECTED, at the last of them.
  realtime last_rise       = 0;
  logic    rising          = 0;
  logic    completed       = 0;
  logic    counting        = 0;
  real     injected_period = 0.0;
  real     others_sum      = 0.0;
  int      others          = 0;

  initial begin
    period_err = nan();
    injected   = 0;
  end

  always @(posedge out) begin
    if (!rstb) begin
      rising    = 0;
      completed = 0;
      counting  = 0;
    end else if (selreq) begin
      injected_period = rising && completed ? ($realtime - last_rise) * 1e-12 : nan();
      others_sum = 0.0;
      others     = 0;
      counting   = 1;
      completed  = 0;
      rising     = 1;
    end else begin
      completed = 0;
      if (counting && rising) begin
        others_sum += ($realtime - last_rise) * 1e-12;
        others++;
        if (others >= int'(n) - 1) begin
          period_err = injected_period - others_sum / others;
          counting   = 0;
          completed  = 1;
          injected   = 1;
          injected  <= #(FLOP_DELAY * 1e12) 0;
        end
      end
      rising = 1;
    end
    last_rise = $realtime;
  end

endmodule
