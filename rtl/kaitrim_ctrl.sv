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

  // beta = N K_T Icp / C. N K_T is nearly the same in every band at the same
  // place in the window, but at the typical corner it runs from 5.9 ns/V at
  // VHI to 26 ns/V a quarter of the way up from VLO, and the detector and pump
  // give 1.8 to 2.2 times the DC current's charge near lock. ICP follows
  // N x ICPG with a factor by band and by the side of VMID that VCTRL is on,
  // in 256ths, each set so that at the typical corner the loop gain at the
  // middle of its range across that half window is 0.158 at ICPG 5 (fit of
  // the typical corner with the loop capacitor at 10.8 pF), 1.13 times the
  // first choice of 0.14, which put the model's bandwidths at 0.45 to 4.28 MHz
  // over three corners. Over the five corners the fits then give 0.049 (ss,
  // N = 13, band 6 near VLO) to 0.44 (ff, N = 16, band 5 below VMID), about
  // the 0.042 to 0.42 that the bandwidth rows allow (design review R35).
  // Three entries below VMID were then raised by 10 to 11% (band 3 from 27,
  // band 5 from 20, band 7 from 17), each used only at the slow corners,
  // where the model bench at the five corners gave 0.4955 MHz at
  // ss_125C_1v71 (N = 16 in band 7 at 0.699 V).
  logic [5:0] factor;

  always_comb
    case ({band, above_mid})
      4'b000_0: factor = 6'd51;
      4'b000_1: factor = 6'd63;
      4'b001_0: factor = 6'd41;
      4'b001_1: factor = 6'd54;
      4'b010_0: factor = 6'd33;
      4'b010_1: factor = 6'd47;
      4'b011_0: factor = 6'd30;
      4'b011_1: factor = 6'd38;
      4'b100_0: factor = 6'd23;
      4'b100_1: factor = 6'd37;
      4'b101_0: factor = 6'd22;
      4'b101_1: factor = 6'd34;
      4'b110_0: factor = 6'd17;
      4'b110_1: factor = 6'd33;
      4'b111_0: factor = 6'd18;
      default:  factor = 6'd33;
    endcase

  // The search, band settling and tracking run at this code. The trim runs
  // at twice it, a loop gain of 0.32 at the middle of the typical corner's
  // range and 0.2 at its least (R34).
  logic [13:0] product;
  logic [5:0]  scaled;
  logic [4:0]  track_icp;
  logic [5:0]  trim_icp;

  assign product   = 14'(n) * 14'(icpg) * 14'(factor) + 14'd128;
  assign scaled    = 6'(product >> 8);
  assign track_icp = scaled == 6'd0 ? 5'd1 : (scaled > 6'd31 ? 5'd31 : scaled[4:0]);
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
