// Receiver bias

`timescale 1ps / 1fs

// The bias start-up is not modelled, so the receivers follow rx_en at once.
module rx_bias (
  input  logic rx_en,
  output logic bias_on
);

  initial begin
    if (model_params::value("bias_ua") <= 0.0) model_params::fail("bias_ua", "must be positive");
  end

  assign bias_on = rx_en;

endmodule
