// ----------------------------------------------------------------------------
// kaitrim_loop.sv    controller closed around the model
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module kaitrim_loop (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       we,
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  output logic [7:0] rdata,
  output logic       lock,
  output logic       loss,
  output logic       calfail,
  output logic       error,
  output real        vctrl,
  output real        phase_err,
  output real        period_err,
  output logic       injected
);

  logic       early, qhi, qmid, qlo, clkout, clkdiv;
  logic       en, pump_en, rstb, rstb_pfd, preset, rstb_div, oe, oe_div, sel5;
  logic [4:0] n, icp;
  logic [5:0] trim;
  logic [2:0] band;
  logic [1:0] sel;

  kaitrim_ctrl control (
    .ref_clk, .rst_n, .we, .addr, .wdata, .rdata,
    .early, .qhi, .qmid, .qlo,
    .en, .pump_en, .rstb, .rstb_pfd, .preset, .rstb_div, .oe, .oe_div,
    .n, .icp, .trim, .band, .sel5, .sel,
    .lock, .loss, .calfail, .error
  );

  kaitrim_model model (
    .ref_clk, .en, .pump_en, .rstb, .rstb_pfd, .preset, .rstb_div, .oe, .oe_div,
    .n, .icp, .trim, .band, .sel5, .sel,
    .early, .qhi, .qmid, .qlo, .clkout, .clkdiv,
    .vctrl, .phase_err, .period_err, .injected
  );

endmodule
