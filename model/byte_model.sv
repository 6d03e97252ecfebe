// Byte lane analog slice, channel and DRAM

`timescale 1ps / 1fs

// The Vref source is ideal. Its 2 kohm source resistance, the 6 pF decoupling
// and the kickback of the eight receivers are left out.
module byte_model #(
  parameter real LATENCY_PS = 0.0
) (
  input  logic          clk,
  input  logic          dram_read,
  input  logic [2:0]    dram_bursts,
  input  logic          odt_en,
  input  logic          rx_en,
  input  logic          gate_en,
  input  logic [2:0]    bursts,
  input  logic [7:0]    vref_code,
  input  logic [126:0]  strobe_therm,
  input  logic [1015:0] deskew_therm,
  input  logic [31:0]   trim_even_therm,
  input  logic [31:0]   trim_odd_therm,
  output logic [63:0]   word,
  output logic          word_clk,
  output logic          open
);

  localparam real VREF_STEP = 2.5e-3;
  localparam real GATE_EN_DELAY = 15.0;
  localparam int  BLOCK = 64;

  real         source [10];
  int unsigned source_serial;
  logic [9:0]  terminated;
  real         dq_pad [8][BLOCK];
  real         dqs_t_pad [BLOCK];
  real         dqs_c_pad [BLOCK];
  longint      block_start;
  int          block_length;
  int unsigned block_serial;
  real         vref;
  logic        settle;
  logic        bias_on;
  logic        dqs_rise;
  logic        dqs_fall;
  logic        gate_en_at_gate;
  logic        dqs_g;
  logic        strobe;
  logic        clk_even;
  logic        clk_odd;
  logic        load;
  int          undecided_count [16];
  int          undecided;

  // report the corner and the bench settings
  initial begin
    settle = 1'b0;
    $display("model: parameters %s, vdd %0.3f V, vddq %0.3f V, %0.0f C", model_params::path(),
             model_params::value("corner_vdd"), model_params::value("corner_vddq"),
             model_params::value("corner_temp"));
    $display("model: noise %0.2f mV rms, jitter %0.2f ps rms, offset sigma %0.2f mV, seed %0d",
             model_params::setting("noise_mv", 0.0), model_params::setting("jitter_ps", 0.0),
             model_params::setting("offset_sigma_mv", 0.0), model_params::setting_int("seed", 1));
  end

  // DRAM and channel
  dram #(.LATENCY_PS(LATENCY_PS)) dram (
    .clk, .dram_read, .dram_bursts, .source, .source_serial
  );

  for (genvar pin = 0; pin < 10; pin++) begin : pins
    term term (.odt_en, .terminated(terminated[pin]));
  end

  channel #(.BLOCK(BLOCK)) channel (
    .source, .source_serial, .terminated, .settle, .dq_pad, .dqs_t_pad, .dqs_c_pad, .block_start, .block_length,
    .block_serial
  );

  // Vref, with ticks while the receivers follow a new code
  always @(vref_code) begin
    vref = real'(vref_code) * VREF_STEP;
    settle = !settle;
  end

  rx_bias rx_bias (.rx_en, .bias_on);

  // strobe path, one receiver for each strobe edge
  dqs_rx #(.BLOCK(BLOCK), .STREAM(0)) dqs_rx_rise (
    .pad_t(dqs_t_pad), .pad_c(dqs_c_pad), .block_start, .block_length, .block_serial, .bias_on, .out(dqs_rise)
  );
  dqs_rx #(.BLOCK(BLOCK), .STREAM(1)) dqs_rx_fall (
    .pad_t(dqs_c_pad), .pad_c(dqs_t_pad), .block_start, .block_length, .block_serial, .bias_on, .out(dqs_fall)
  );

  assign #(GATE_EN_DELAY) gate_en_at_gate = gate_en;

  dqs_gate dqs_gate (.rise(dqs_rise), .fall(dqs_fall), .gate_en(gate_en_at_gate), .bursts, .dqs_g, .open);

  // The gate drives the strobe line inverted, and the model keeps the strobe's own polarity.
  delay_line #(.LINE("strobe_line"), .INVERTED(1'b1)) strobe_line (.in(dqs_g), .therm(strobe_therm), .out(strobe));

  clk_buf #(.INVERTED(1'b1)) clk_buf (
    .in(strobe), .trim_even(trim_even_therm), .trim_odd(trim_odd_therm), .clk_even, .clk_odd
  );

  word_timer word_timer (.clk_odd, .open, .load);

  assign word_clk = load;

  // DQ bits
  for (genvar bit_index = 0; bit_index < 8; bit_index++) begin : bits
    logic       rx_out;
    logic       line_out;
    logic       d;
    logic       q_even;
    logic       q_odd;
    logic [3:0] even;
    logic [3:0] odd;

    dq_rx #(.BIT(bit_index), .BLOCK(BLOCK)) dq_rx (
      .pad(dq_pad[bit_index]), .vref, .block_start, .block_length, .block_serial, .bias_on, .out(rx_out)
    );

    delay_line #(.LINE("deskew_line")) deskew_line (
      .in(rx_out), .therm(deskew_therm[127 * bit_index +: 127]), .out(line_out)
    );

    dq_split dq_split (.in(line_out), .d);

    sampler #(.STREAM(2 * bit_index)) sampler_even (
      .d, .clk(clk_even), .q(q_even), .undecided(undecided_count[2 * bit_index])
    );
    sampler #(.STREAM(2 * bit_index + 1)) sampler_odd (
      .d, .clk(clk_odd), .q(q_odd), .undecided(undecided_count[2 * bit_index + 1])
    );

    demux demux_even (.din(q_even), .clk(clk_even), .open, .load, .q(even));
    demux demux_odd (.din(q_odd), .clk(clk_odd), .open, .load, .q(odd));

    for (genvar slot = 0; slot < 4; slot++) begin : slots
      assign word[8 * bit_index + 2 * slot] = even[slot];
      assign word[8 * bit_index + 2 * slot + 1] = odd[slot];
    end
  end

  // Count undecided samples over the byte
  always_comb begin
    undecided = 0;
    foreach (undecided_count[k]) undecided += undecided_count[k];
  end

endmodule
