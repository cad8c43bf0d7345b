// ----------------------------------------------------------------------------
// kaitrim_sense.sv    arbiter synchroniser and comparator majorities
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module kaitrim_sense (
  input  logic ref_clk,
  input  logic rst_n,
  input  logic early,
  input  logic qhi,
  input  logic qmid,
  input  logic qlo,
  output logic early_sync,
  output logic above_hi,
  output logic above_mid,
  output logic below_lo
);

  logic       early_meta;
  logic       hi_fall, mid_fall, lo_fall;
  logic [2:0] hi_history, mid_history, lo_history;

  function automatic logic three_of_four(logic [3:0] votes);
    return (votes[0] & votes[1] & votes[2]) | (votes[0] & votes[1] & votes[3])
         | (votes[0] & votes[2] & votes[3]) | (votes[1] & votes[2] & votes[3]);
  endfunction

  // --------------------------------------------------------------------------
  // Falling-edge capture
  // --------------------------------------------------------------------------

  // The comparators reset while REF is low and the arbiter rearms in REF's low
  // phase, so both are taken on REF's fall, where their outputs are settled.
  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      early_meta <= 1'b0;
      hi_fall    <= 1'b0;
      mid_fall   <= 1'b0;
      lo_fall    <= 1'b1;
    end else begin
      early_meta <= early;
      hi_fall    <= qhi;
      mid_fall   <= qmid;
      lo_fall    <= qlo;
    end

  // --------------------------------------------------------------------------
  // Second flop and sample history
  // --------------------------------------------------------------------------

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      early_sync  <= 1'b0;
      hi_history  <= 3'b000;
      mid_history <= 3'b000;
      lo_history  <= 3'b111;
    end else begin
      early_sync  <= early_meta;
      hi_history  <= {hi_history[1:0], hi_fall};
      mid_history <= {mid_history[1:0], mid_fall};
      lo_history  <= {lo_history[1:0], lo_fall};
    end

  // --------------------------------------------------------------------------
  // Majority of the last four samples
  // --------------------------------------------------------------------------

  assign above_hi  = three_of_four({hi_history, hi_fall});
  assign above_mid = three_of_four({mid_history, mid_fall});
  assign below_lo  = three_of_four(~{lo_history, lo_fall});

endmodule
