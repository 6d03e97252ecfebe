// Sampler data splitter

`timescale 1ps / 1fs

// d is the zero crossing of d - db at the sampler inputs, which copies the
// strobe path's insertion beyond its delay line.
module dq_split (
  input  logic in,
  output logic d
);

  real rise;
  real fall;

  edge_queue queue (.out(d));

  initial begin
    rise = model_params::value("split_rise_ps");
    fall = model_params::value("split_fall_ps");
  end

  always @(in) queue.launch($realtime + (in ? rise : fall), in);

endmodule
