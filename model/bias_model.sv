// ----------------------------------------------------------------------------
// bias_model.sv    bias cell: references and start-up time
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

// delays are computed at run time
// verilator lint_off ZERODLY

module bias_model (
  input  logic en,
  output logic ready,
  output real  vmid,
  output real  vhi,
  output real  vlo
);

  int unsigned enabled  = 0;
  int unsigned settled  = 0;

  initial begin
    wait (kaitrim_params::loaded);
    ready = 0;
    vmid  = 0.0;
    vhi   = 0.0;
    vlo   = 0.0;
  end

  // Each rise of EN starts its own settling, which a fall cancels.
  always @(en) begin
    assert (!$isunknown(en)) else $error("bias_model: EN unknown");
    enabled++;
    if (en) begin
      settled <= #(kaitrim_params::t_bias_en * 1e12) enabled;
    end else begin
      ready = 0;
      vmid  = 0.0;
      vhi   = 0.0;
      vlo   = 0.0;
    end
  end

  always @(settled) begin
    if (en && settled == enabled) begin
      ready = 1;
      vmid  = kaitrim_params::vmid;
      vhi   = kaitrim_params::vhi;
      vlo   = kaitrim_params::vlo;
    end
  end

endmodule
