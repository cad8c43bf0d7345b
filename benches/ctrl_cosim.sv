// ----------------------------------------------------------------------------
// ctrl_cosim.sv    controller as one vector each way, for d_cosim
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

// d_cosim takes ports in its own order, so every port passes through one
// input and one output vector. The bit fields are listed below.
//
//   in   0        ref_clk          out  0        en
//        1        rst_n                 1        pump_en
//        2        we                    2        rstb
//        6:3      addr                  3        rstb_pfd
//        14:7     wdata                 4        preset
//        15       early                 5        rstb_div
//        16       qhi                   6        oe
//        17       qmid                  7        oe_div
//        18       qlo                   12:8     n
//                                       17:13    icp
//                                       23:18    trim
//                                       26:24    band
//                                       27       sel5
//                                       29:28    sel
//                                       30       lock
//                                       31       loss
//                                       32       calfail
//                                       33       error
//                                       41:34    rdata

module ctrl_cosim (
  input  logic [18:0] in,
  output logic [41:0] out
);

  kaitrim_ctrl ctrl (
    .ref_clk  (in[0]),
    .rst_n    (in[1]),
    .we       (in[2]),
    .addr     (in[6:3]),
    .wdata    (in[14:7]),
    .early    (in[15]),
    .qhi      (in[16]),
    .qmid     (in[17]),
    .qlo      (in[18]),
    .en       (out[0]),
    .pump_en  (out[1]),
    .rstb     (out[2]),
    .rstb_pfd (out[3]),
    .preset   (out[4]),
    .rstb_div (out[5]),
    .oe       (out[6]),
    .oe_div   (out[7]),
    .n        (out[12:8]),
    .icp      (out[17:13]),
    .trim     (out[23:18]),
    .band     (out[26:24]),
    .sel5     (out[27]),
    .sel      (out[29:28]),
    .lock     (out[30]),
    .loss     (out[31]),
    .calfail  (out[32]),
    .error    (out[33]),
    .rdata    (out[41:34])
  );

endmodule
