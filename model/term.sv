// Pin termination

`timescale 1ps / 1fs

// The pad capacitance and the 40 ohm leg live in the channel's measured
// responses, which hold only with the termination on. An unterminated pin is
// not modelled and carries no data.
module term (
  input  logic odt_en,
  output logic terminated
);

  initial begin
    if (model_params::value("odt_ohm") <= 0.0) model_params::fail("odt_ohm", "must be positive");
    if (model_params::value("pad_ff") <= 0.0) model_params::fail("pad_ff", "must be positive");
  end

  assign terminated = odt_en;

endmodule
