// DQ receiver

`timescale 1ps / 1fs

module dq_rx #(
  parameter int BIT = 0,
  parameter int BLOCK = 64
) (
  input  real         pad [BLOCK],
  input  real         vref,
  input  longint      block_start,
  input  int          block_length,
  input  int unsigned block_serial,
  input  logic        bias_on,
  output logic        out
);

  localparam longint UI = 125;

  receiver_filter::filter_t filter;
  int     poles;
  real    tau;
  real    cm_grid[$];
  real    rise[$];
  real    fall[$];
  real    offset;
  real    noise_rms;
  real    noise;
  longint noise_slot;
  longint unsigned random;

  edge_queue queue (.out(out));

  function automatic real delay(bit rising, real cm);
    return rising ? model_params::interpolate(cm_grid, rise, cm) : model_params::interpolate(cm_grid, fall, cm);
  endfunction

  initial begin
    automatic real sigma = model_params::setting("offset_sigma_mv", 0.0);
    random = model_random::stream(model_params::setting_int("seed", 1), 100 + BIT);
    noise = 0.0;
    noise_slot = -1;
    poles = int'(model_params::value("dq_rx_poles"));
    tau = model_params::value("dq_rx_tau_ps");
    model_params::values("dq_rx_cm_v", cm_grid);
    model_params::values("dq_rx_rise_ps", rise);
    model_params::values("dq_rx_fall_ps", fall);
    noise_rms = model_params::setting("noise_mv", 0.0) * 1e-3;

    // draw the offset from the mismatch run's mean and sigma
    offset = 0.0;
    if (sigma > 0.0 && model_params::setting_int("zero_offset_bit", -1) != BIT)
      offset = (model_params::value("dq_rx_offset_mean_mv") + sigma * model_random::gaussian(random)) * 1e-3;
  end

  // Time each zero crossing of the filtered input
  always @(block_serial) begin
    for (int k = 0; k < block_length; k++) begin
      automatic longint tick = block_start + longint'(k);
      automatic real    cm = (pad[k] + vref) / 2.0;
      real              share, cross_cm;

      if (noise_rms > 0.0 && tick / UI != noise_slot) begin
        noise = noise_rms * model_random::gaussian(random);
        noise_slot = tick / UI;
      end

      if (receiver_filter::crossing(filter, poles, tau, pad[k] - vref - offset + noise, cm, share, cross_cm) && bias_on)
        queue.launch(real'(tick) - 1.0 + share + delay(filter.level, cross_cm), filter.level);
    end
  end

  // Hold the output low without bias
  always @(bias_on) begin
    if (!bias_on) queue.force_level(1'b0);
    else if (filter.started && filter.level) queue.launch($realtime + delay(1'b1, filter.last_cm), 1'b1);
  end

endmodule
