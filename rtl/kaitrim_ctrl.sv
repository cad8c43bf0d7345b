// ----------------------------------------------------------------------------
// kaitrim_ctrl.sv    Kaitrim controller top, REF domain
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module kaitrim_ctrl (
  input  logic       ref_clk,
  input  logic       rst_n,

  input  logic       we,
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  output logic [7:0] rdata,

  input  logic       early,
  input  logic       qhi,
  input  logic       qmid,
  input  logic       qlo,

  output logic       en,
  output logic       pump_en,
  output logic       rstb,
  output logic       rstb_pfd,
  output logic       preset,
  output logic       rstb_div,
  output logic       oe,
  output logic       oe_div,
  output logic [4:0] n,
  output logic [4:0] icp,
  output logic [5:0] trim,
  output logic [2:0] band,
  output logic       sel5,
  output logic [1:0] sel,

  output logic       lock,
  output logic       loss,
  output logic       calfail,
  output logic       error
);

  logic       enable, standby, manual, oe_request;
  logic [4:0] n_request;
  logic [1:0] divsel;
  logic [2:0] icpg, band_start;
  logic [5:0] trim_start;
  logic       early_sync, above_hi, above_mid, below_lo;
  logic       trimming, loss_event, repair;
  logic       en_request, pump_request, rstb_request, rstb_pfd_request, preset_request;
  logic       gate_open, counters_run;

  // --------------------------------------------------------------------------
  // Blocks
  // --------------------------------------------------------------------------

  kaitrim_regs regs (
    .ref_clk, .rst_n, .we, .addr, .wdata, .rdata,
    .enable, .standby, .manual, .oe_request, .n_request, .divsel, .icpg,
    .band_start, .trim_start, .band, .trim, .lock, .calfail, .loss_event,
    .loss, .error
  );

  kaitrim_sense sense (
    .ref_clk, .rst_n, .early, .qhi, .qmid, .qlo,
    .early_sync, .above_hi, .above_mid, .below_lo
  );

  kaitrim_seq seq (
    .ref_clk, .rst_n, .enable, .standby, .manual, .n_request, .band_start,
    .trim_start, .early(early_sync), .above_hi, .above_mid, .below_lo,
    .n, .band, .trim, .trimming, .en_request, .pump_request, .rstb_request,
    .rstb_pfd_request, .repair, .preset_request, .lock, .calfail, .loss_event
  );

  kaitrim_divsel divider (
    .ref_clk, .rst_n, .divsel, .sel, .sel5, .gate_open, .counters_run
  );

  // --------------------------------------------------------------------------
  // Pump code
  // --------------------------------------------------------------------------

  // ICP follows N alone, with no table by band or window position (R39).
  // The search, band settling and tracking run at N x ICPG / 8 units, and the
  // trim's trials at twice that (design review R34).
  logic [4:0] scaled, track_icp;
  logic [5:0] trim_icp;

  assign scaled    = 5'((8'(n) * 8'(icpg) + 8'd4) >> 3);
  assign track_icp = scaled == 5'd0 ? 5'd1 : scaled;
  assign trim_icp  = {track_icp, 1'b0};
  assign icp       = trimming ? (trim_icp > 6'd31 ? 5'd31 : trim_icp[4:0]) : track_icp;

  // --------------------------------------------------------------------------
  // Resets and enables
  // --------------------------------------------------------------------------

  // Retimed to REF's fall, so a release of RSTB makes the next REF edge the
  // first injected one, and RSTB_PFD rises well clear of that edge.
  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      en       <= 1'b0;
      pump_en  <= 1'b0;
      rstb     <= 1'b0;
      rstb_pfd <= 1'b0;
      preset   <= 1'b0;
      rstb_div <= 1'b0;
      oe       <= 1'b0;
      oe_div   <= 1'b0;
    end else begin
      en       <= en_request;
      pump_en  <= pump_request;
      rstb     <= rstb_request;
      rstb_pfd <= rstb_pfd_request & ~repair;
      preset   <= preset_request;
      rstb_div <= rstb_request & counters_run;
      oe       <= oe_request & lock;
      oe_div   <= oe_request & lock & gate_open;
    end

endmodule
