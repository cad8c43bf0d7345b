// ----------------------------------------------------------------------------
// kaitrim_regs.sv    register block and status
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module kaitrim_regs (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       we,
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  output logic [7:0] rdata,

  output logic       enable,
  output logic       standby,
  output logic       manual,
  output logic       oe_request,
  output logic [4:0] n_request,
  output logic [1:0] divsel,
  output logic [2:0] icpg,
  output logic [2:0] band_start,
  output logic [5:0] trim_start,

  input  logic [2:0] band,
  input  logic [5:0] trim,
  input  logic       lock,
  input  logic       calfail,
  input  logic       loss_event,
  output logic       loss,
  output logic       error
);

  localparam logic [3:0] ADDR_CONTROL = 4'd0;
  localparam logic [3:0] ADDR_N       = 4'd1;
  localparam logic [3:0] ADDR_DIVSEL  = 4'd2;
  localparam logic [3:0] ADDR_ICPG    = 4'd3;
  localparam logic [3:0] ADDR_BAND    = 4'd4;
  localparam logic [3:0] ADDR_TRIM    = 4'd5;
  localparam logic [3:0] ADDR_STATUS  = 4'd6;

  localparam logic [4:0] N_DEFAULT    = 5'd8;
  localparam logic [2:0] ICPG_DEFAULT = 3'd5;

  logic write_n, n_valid;

  assign write_n = we && addr == ADDR_N;
  assign n_valid = wdata >= 8'd8 && wdata <= 8'd16;

  // --------------------------------------------------------------------------
  // Writes
  // --------------------------------------------------------------------------

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      enable     <= 1'b0;
      standby    <= 1'b0;
      manual     <= 1'b0;
      oe_request <= 1'b0;
      n_request  <= N_DEFAULT;
      divsel     <= 2'd0;
      icpg       <= ICPG_DEFAULT;
      band_start <= 3'd0;
      trim_start <= 6'd0;
    end else if (we) begin
      case (addr)
        ADDR_CONTROL: {oe_request, manual, standby, enable} <= wdata[3:0];
        ADDR_N:       if (n_valid) n_request <= wdata[4:0];
        ADDR_DIVSEL:  divsel     <= wdata[1:0];
        ADDR_ICPG:    icpg       <= wdata[2:0];
        ADDR_BAND:    band_start <= wdata[2:0];
        ADDR_TRIM:    trim_start <= wdata[5:0];
        default: ;
      endcase
    end

  // --------------------------------------------------------------------------
  // Sticky status
  // --------------------------------------------------------------------------

  // A write of one to the status address clears LOSS (bit 1) and ERROR
  // (bit 3); an event in the same cycle wins over the clear.
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      loss  <= 1'b0;
      error <= 1'b0;
    end else begin
      if (loss_event)
        loss <= 1'b1;
      else if (we && addr == ADDR_STATUS && wdata[1])
        loss <= 1'b0;

      if (write_n && !n_valid)
        error <= 1'b1;
      else if (we && addr == ADDR_STATUS && wdata[3])
        error <= 1'b0;
    end

  // --------------------------------------------------------------------------
  // Read
  // --------------------------------------------------------------------------

  always_comb
    case (addr)
      ADDR_CONTROL: rdata = {4'd0, oe_request, manual, standby, enable};
      ADDR_N:       rdata = {3'd0, n_request};
      ADDR_DIVSEL:  rdata = {6'd0, divsel};
      ADDR_ICPG:    rdata = {5'd0, icpg};
      ADDR_BAND:    rdata = {5'd0, band};
      ADDR_TRIM:    rdata = {2'd0, trim};
      ADDR_STATUS:  rdata = {4'd0, error, calfail, loss, lock};
      default:      rdata = 8'd0;
    endcase

endmodule
