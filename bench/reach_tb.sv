// Reach testbench of the DQ path model

`timescale 1ps / 1fs

// Reads of eight bursts on DQ bits 2, 3 and 4, each read at new PRBS7 phases,
// through the channel into bit 3's receiver, deskew line and splitter at
// CHAINS Vref codes side by side. The channel couples a bit to its two
// neighbours only, so the other bits and the strobe stay low.
module reach_tb;

  localparam real UI = 125.0;
  localparam real VREF_STEP = 2.5e-3;
  localparam int  BLOCK = 64;
  localparam int  CHAINS = 9;
  localparam int  BITS = 128;
  localparam int  VICTIM = 3;
  localparam real FIRST_EDGE = 2000.0;
  localparam real TAIL = 4000.0;

  // Reads of eight bursts lie 21 controller cycles apart at the closest, as the logic issues them.
  localparam real SPACING = 21000.0;

  // DQ bits 2, 4 and 3 in launch order: PRBS7 phase of the first read and skew against DQS, as the DRAM has them
  localparam int  LINES [3] = '{2, 4, 3};
  localparam int  PHASE [3] = '{42, 86, 62};
  localparam real SKEW [3] = '{-30.0, 0.0, 30.0};
  localparam int  OWN = 2;

  // Phase steps from read to read, prime to 127, so the neighbours slide against the victim
  localparam int  STEP [3] = '{94, 3, 41};

  real         source [10];
  int unsigned source_serial;
  logic [9:0]  terminated;
  real         dq_pad [8][BLOCK];
  // The strobe stays low, so its pads are left unread.
  /* verilator lint_off UNUSEDSIGNAL */
  real         dqs_t_pad [BLOCK];
  real         dqs_c_pad [BLOCK];
  /* verilator lint_on UNUSEDSIGNAL */
  longint      block_start;
  int          block_length;
  int unsigned block_serial;
  logic        settle;
  logic        bias_on;
  logic        odt_en = 1'b1;
  logic        rx_en = 1'b1;
  logic [126:0] deskew_therm;

  real vref [CHAINS];
  real last_level [CHAINS];
  real last_pad;
  logic [CHAINS-1:0] d;

  int  reads;
  int  vref_first;
  int  deskew_code;
  int  trace;
  real vddq;
  bit  pattern [127];

  function automatic int required(string name, int low, int high);
    int value;
    if (!$value$plusargs({name, "=%d"}, value)) $fatal(1, "reach_tb: no +%s given", name);
    if (value < low || value > high) $fatal(1, "reach_tb: +%s=%0d lies outside %0d..%0d", name, value, low, high);
    return value;
  endfunction

  // Channel and termination
  for (genvar pin = 0; pin < 10; pin++) begin : pins
    term term (.odt_en, .terminated(terminated[pin]));
  end

  channel #(.BLOCK(BLOCK)) channel (
    .source, .source_serial, .terminated, .settle, .dq_pad, .dqs_t_pad, .dqs_c_pad, .block_start, .block_length,
    .block_serial
  );

  rx_bias rx_bias (.rx_en, .bias_on);

  // Victim chains, one per Vref code
  for (genvar chain = 0; chain < CHAINS; chain++) begin : chains
    logic rx_out;
    logic line_out;

    dq_rx #(.BIT(VICTIM), .BLOCK(BLOCK)) dq_rx (
      .pad(dq_pad[VICTIM]), .vref(vref[chain]), .block_start, .block_length, .block_serial, .bias_on,
      .out(rx_out)
    );

    delay_line #(.LINE("deskew_line")) deskew_line (.in(rx_out), .therm(deskew_therm), .out(line_out));

    dq_split dq_split (.in(line_out), .d(d[chain]));

    always @(d[chain])
      if (trace != 0 && $realtime > 0.0) $fdisplay(trace, "d %0d %0.3f %0d", chain, $realtime, d[chain]);
  end

  // Read the settings and build PRBS7
  initial begin
    automatic bit [6:0] state = 7'h7F;
    string path;
    settle = 1'b0;
    reads = required("reads", 1, 1000);
    vref_first = required("vref_first", 0, 255 - CHAINS + 1);
    deskew_code = required("deskew_code", 0, 127);
    if (!$value$plusargs("trace=%s", path)) $fatal(1, "reach_tb: no +trace given");
    trace = $fopen(path, "w");
    if (trace == 0) $fatal(1, "reach_tb: cannot write %s", path);
    vddq = model_params::value("corner_vddq");
    deskew_therm = '0;
    for (int k = 0; k < deskew_code; k++) deskew_therm[k] = 1'b1;
    foreach (vref[chain]) begin
      vref[chain] = real'(vref_first + chain) * VREF_STEP;
      last_level[chain] = 0.0;
      $fdisplay(trace, "vref %0d %0d", chain, vref_first + chain);
    end
    last_pad = 0.0;
    for (int k = 0; k < 127; k++) begin
      automatic bit value = state[6] ^ state[5];
      pattern[k] = value;
      state = {state[5:0], value};
    end
    foreach (source[line]) source[line] = 0.0;
    source_serial = 0;
    #1.0 settle = 1'b1;
  end

  task automatic wait_until(real at);
    if (at - $realtime > 0.0005) #(at - $realtime);
  endtask

  function automatic void drive(logic [3:0] line, real level);
    if (source[line] != level) begin
      source[line] = level;
      source_serial++;
    end
  endfunction

  // Send the reads, bit 0 of the victim a one after the low preamble
  initial begin
    int phase [3];
    #2.0;
    for (int read = 0; read < reads; read++) begin
      automatic real start = FIRST_EDGE + real'(read) * SPACING;
      foreach (phase[k]) phase[k] = (PHASE[k] + read * STEP[k]) % 127;
      while (!pattern[phase[OWN]]) phase[OWN] = (phase[OWN] + 1) % 127;
      $fdisplay(trace, "read %0d %0.3f %0d %0d %0d", read, start, phase[0], phase[OWN], phase[1]);
      for (int slot = 0; slot <= BITS; slot++) begin
        foreach (LINES[k]) begin
          automatic real level = (slot < BITS && pattern[(phase[k] + slot) % 127]) ? vddq : 0.0;
          if (level == source[LINES[k]]) continue;
          wait_until(start + real'(slot) * UI + SKEW[k]);
          drive(4'(LINES[k]), level);
        end
      end
    end
    wait_until(FIRST_EDGE + real'(reads - 1) * SPACING + real'(BITS) * UI + TAIL);
    $display("reads = %0d", reads);
    $fclose(trace);
    $finish;
  end

  // Trace the victim pad's crossings of each Vref with its slope in V/ps
  always @(block_serial) begin
    for (int k = 0; k < block_length; k++) begin
      automatic real tick = real'(block_start + longint'(k));
      automatic real pad = dq_pad[VICTIM][k];
      foreach (vref[chain]) begin
        automatic real level = pad - vref[chain];
        if (tick > 0.0 && (level > 0.0) != (last_level[chain] > 0.0))
          $fdisplay(trace, "pad %0d %0.3f %0.6e", chain, tick - 1.0 + last_level[chain] / (last_level[chain] - level),
                    pad - last_pad);
        last_level[chain] = level;
      end
      last_pad = pad;
    end
  end

endmodule
