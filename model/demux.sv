// 1:4 demultiplexer

`timescale 1ps / 1fs

// Slot k is transparent while clk is high after the k-th rising edge since
// open rose, modulo four, so each bit is written by the edge that sampled it.
module demux (
  input  logic       din,
  input  logic       clk,
  input  logic       open,
  input  logic       load,
  output logic [3:0] q
);

  real        q_delay;
  logic [3:0] slot;
  int         pointer;
  int         selected;
  bit         clock_was;

  initial begin
    q_delay = model_params::value("demux_q_ps");
    q = 4'b0;
    slot = 4'b0;
    pointer = 0;
    selected = 0;
    clock_was = 0;
  end

  // Reset the pointer on the rising edge of open
  always @(posedge open) pointer = 0;

  // Write the selected slot while clk is high
  always @(din or clk) begin
    if (clk && !clock_was) begin
      selected = pointer;
      pointer = (pointer + 1) % 4;
    end
    clock_was = clk;
    if (clk) slot[selected] = din;
  end

  // Register the slots on the rising edge of load
  always @(posedge load) begin
    automatic logic [3:0] word = slot;
    if (q_delay > 0.0005) #(q_delay);
    q = word;
  end

endmodule
