// ----------------------------------------------------------------------------
// reset_tb.sv    controller outputs after reset, inputs unknown
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module reset_tb;

  localparam int WIDTH = 42;

  logic       ref_clk = 1'b0;
  logic       rst_n;
  logic       we      = 1'b0;
  logic [3:0] addr    = 4'd0;

  // what a chip would see before the host writes and the analog settles
  logic [7:0] wdata = 'x;
  logic       early = 1'bx;
  logic       qhi   = 1'bx;
  logic       qmid  = 1'bx;
  logic       qlo   = 1'bx;

  logic [7:0] rdata;
  logic       en, pump_en, rstb, rstb_pfd, preset, rstb_div, oe, oe_div;
  logic [4:0] n, icp;
  logic [5:0] trim;
  logic [2:0] band;
  logic       sel5;
  logic [1:0] sel;
  logic       lock, loss, calfail, error;

  logic [WIDTH-1:0] outputs, unknown;
  int               checks, count;

  kaitrim_ctrl dut (.*);

  assign outputs = {rdata, en, pump_en, rstb, rstb_pfd, preset, rstb_div, oe, oe_div,
                    n, icp, trim, band, sel5, sel, lock, loss, calfail, error};

  always #10 ref_clk = ~ref_clk;

  task automatic check();
    for (int i = 0; i < WIDTH; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        unknown[i] = 1'b1;
    checks++;
  endtask

  // --------------------------------------------------------------------------
  // Reset, then every address read with the clock running
  // --------------------------------------------------------------------------

  initial begin
    unknown = '0;
    checks  = 0;

    // the power-on reset falls from unknown, which gives the flops their edge
    #0.5 rst_n = 1'b0;
    #1 check();
    #54 check();
    rst_n = 1'b1;

    for (int cycle = 0; cycle < 64; cycle++) begin
      @(posedge ref_clk);
      addr = cycle[3:0];
      #5 check();
      @(negedge ref_clk);
      #5 check();
    end

    count = 0;
    for (int i = 0; i < WIDTH; i++)
      if (unknown[i]) count++;
    $display("checks = %0d", checks);
    $display("unknown_bits = %b", unknown);
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
