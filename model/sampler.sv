// StrongARM sampler

`timescale 1ps / 1fs

module sampler #(
  parameter int STREAM = 0
) (
  input  logic d,
  input  logic clk,
  output logic q,
  output int   undecided
);

  real offset;
  real aperture;
  real clk_q;
  real crossing [4];
  longint unsigned random;

  initial begin
    offset = model_params::value("sampler_offset_ps");
    aperture = model_params::value("sampler_aperture_ps");
    clk_q = model_params::value("sampler_clk_q_ps");
    random = model_random::stream(model_params::setting_int("seed", 1), 400 + STREAM);
    foreach (crossing[k]) crossing[k] = -1.0e9;
    q = 1'b0;
    undecided = 0;
  end

  // Keep the last few crossings of d
  always @(posedge d or negedge d) begin
    for (int k = 3; k > 0; k--) crossing[k] = crossing[k - 1];
    crossing[0] = $realtime;
  end

  // Decide when q is due, once the aperture about the sampling instant has passed
  always @(posedge clk) begin
    automatic real edge_at = $realtime;
    automatic real instant = edge_at + offset;
    automatic real due = edge_at + (clk_q > offset + aperture / 2.0 ? clk_q : offset + aperture / 2.0);
    bit  value;
    automatic bit  near = 0;
    if (due - edge_at > 0.0005) #(due - edge_at);

    value = d;
    foreach (crossing[k]) begin
      if (crossing[k] > instant) value = !value;
      if (crossing[k] >= instant - aperture / 2.0 && crossing[k] <= instant + aperture / 2.0) near = 1;
    end
    if (near) begin
      value = model_random::next(random) >> 63 != 0;
      undecided++;
    end
    q = value;
  end

endmodule
