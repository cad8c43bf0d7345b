// ----------------------------------------------------------------------------
// kaitrim_divsel.sv    divider select change behind a closed gate
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module kaitrim_divsel (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic [1:0] divsel,
  output logic [1:0] sel,
  output logic       sel5,
  output logic       gate_open,
  output logic       counters_run
);

  // The gate's two-flop synchroniser closes it up to 2.7 periods of the slowest
  // CLKDIV (80 MHz) after OE falls, and one more period must pass before the
  // counters reset: about 46 ns, so four REF cycles are waited.
  localparam logic [1:0] CLOSE_LAST = 2'd3;
  localparam logic [1:0] RESET_LAST = 2'd1;
  localparam logic [1:0] START_LAST = 2'd3;

  typedef enum logic [1:0] {RUN, CLOSE, RESET, START} state_t;

  state_t     state;
  logic [1:0] count;

  assign gate_open    = state == RUN;
  assign counters_run = state != RESET;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      state <= RUN;
      count <= 2'd0;
      sel   <= 2'd0;
      sel5  <= 1'b0;
    end else begin
      count <= count + 2'd1;
      case (state)
        RUN:
          if (divsel != sel) begin
            state <= CLOSE;
            count <= 2'd0;
          end

        CLOSE:
          if (count == CLOSE_LAST) begin
            state <= RESET;
            count <= 2'd0;
          end

        // the counters went into reset at REF's fall, half a cycle ago
        RESET:
          if (count == RESET_LAST) begin
            state <= START;
            count <= 2'd0;
          end else begin
            sel  <= divsel;
            sel5 <= divsel == 2'd3;
          end

        START:
          if (count == START_LAST) begin
            state <= RUN;
            count <= 2'd0;
          end

        default: state <= RUN;
      endcase
    end

endmodule
