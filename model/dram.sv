// DRAM read driver

`timescale 1ps / 1fs

module dram #(
  parameter real LATENCY_PS = 0.0
) (
  input  logic        clk,
  input  logic        dram_read,
  input  logic [2:0]  dram_bursts,
  output real         source [10],
  output int unsigned source_serial
);

  localparam real UI = 125.0;
  localparam int  PREAMBLE_UI = 8;
  localparam int  STROBE_T = 8, STROBE_C = 9;

  // PRBS7 phase of bit 0 of every read, and launch skew against DQS, for each DQ bit
  localparam int  PHASE [8] = '{13, 27, 42, 62, 86, 99, 111, 118};
  localparam real SKEW [8] = '{-20.0, 10.0, -30.0, 30.0, 0.0, -10.0, 20.0, -30.0};

  real    latency;
  real    vddq;
  bit     no_strobe;
  int     stuck_bit;
  bit     pattern [127];
  int     order [9];
  real    free_at;
  int     reads;

  // Build PRBS7 x^7 + x^6 + 1 from the seed 0x7F
  function automatic void prbs7();
    bit [6:0] state = 7'h7F;
    for (int k = 0; k < 127; k++) begin
      bit value = state[6] ^ state[5];
      pattern[k] = value;
      state = {state[5:0], value};
    end
  endfunction

  function automatic void drive(int unsigned line, real level);
    if (source[line] != level) begin
      source[line] = level;
      source_serial++;
    end
  endfunction

  task automatic wait_until(real at);
    if (at - $realtime > 0.0005) #(at - $realtime);
  endtask

  // Send one read of count bursts whose first rising DQS edge is at start
  task automatic send(real start, int count);
    int  bits = 16 * count;
    real release_at = start + real'(bits + 1) * UI;

    wait_until(start - real'(PREAMBLE_UI) * UI);
    if (!no_strobe) drive(STROBE_C, vddq);

    for (int slot = 0; slot <= bits; slot++) begin
      foreach (order[k]) begin
        int  line = order[k];
        real at = start + real'(slot) * UI + (line < 8 ? SKEW[line] : 0.0);
        real level;
        if (line < 8) begin
          level = (slot < bits && line != stuck_bit && pattern[(PHASE[line] + slot) % 127]) ? vddq : 0.0;
          if (level == source[line]) continue;
          wait_until(at);
          drive(line, level);
        end else if (!no_strobe && slot < bits) begin
          wait_until(at);
          drive(STROBE_T, slot % 2 == 0 ? vddq : 0.0);
          drive(STROBE_C, slot % 2 == 0 ? 0.0 : vddq);
        end
      end
    end

    // hold the postamble low, then release
    wait_until(release_at);
    drive(STROBE_T, 0.0);
    drive(STROBE_C, 0.0);
  endtask

  initial begin
    latency = LATENCY_PS > 0.0 ? LATENCY_PS : model_params::setting("latency_ps", 12000.0);
    vddq = model_params::value("corner_vddq");
    no_strobe = model_params::flag("no_strobe");
    stuck_bit = model_params::setting_int("stuck_bit", -1);
    if (latency < real'(PREAMBLE_UI) * UI + 30.0)
      $fatal(1, "dram: latency of %0.1f ps leaves no room for the preamble", latency);
    prbs7();
    free_at = -1.0e9;
    reads = 0;

    // order the lines by launch time within a unit interval, DQS at 0
    foreach (order[k]) order[k] = k;
    order.sort() with (item < 8 ? SKEW[item] : 0.0);
    foreach (source[line]) source[line] = 0.0;
    source_serial = 0;
  end

  // Accept a read command on a rising clk edge
  always @(posedge clk) begin
    if (dram_read) begin
      automatic real start = $realtime + latency;
      automatic int  count = int'(dram_bursts) + 1;
      if (start - real'(PREAMBLE_UI) * UI - 30.0 < free_at)
        $fatal(1, "dram: read %0d at %0.1f ps overlaps the previous read, which holds the bus until %0.1f ps",
               reads, $realtime, free_at);
      free_at = start + real'(16 * count + 1) * UI + 30.0;
      reads++;
      fork
        send(start, count);
      join_none
    end
  end

endmodule
