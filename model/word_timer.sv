// Word timer

`timescale 1ps / 1fs

// load rises after every fourth rising clk_odd edge since open rose, with the
// delay of the replica sampler and slot latch, and ends after its own width.
module word_timer (
  input  logic clk_odd,
  input  logic open,
  output logic load
);

  real delay;
  real width;
  int  count;

  edge_queue queue (.out(load));

  initial begin
    delay = model_params::value("load_delay_ps");
    width = model_params::value("load_width_ps");
    count = 0;
  end

  always @(posedge open) count = 0;

  always @(posedge clk_odd) begin
    count++;
    if (count == 4) begin
      count = 0;
      queue.launch($realtime + delay, 1'b1);
      queue.launch($realtime + delay + width, 1'b0);
    end
  end

endmodule
