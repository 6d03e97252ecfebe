// Block testbench of the real-number model

`timescale 1ps / 1fs

// Each +case drives one block with a known input and prints what came out:
// line (delay line at +code), bad_code (a broken thermometer code), sampler
// (a data edge +data_ps after the sampling instant) and receiver (a ramp of
// +slope V/ps through Vref, rising or falling with +falling).
module model_blocks_tb;

  localparam int BLOCK = 64;

  string        test;
  logic         line_in = 1'b0;
  logic [126:0] therm = '0;
  logic         line_out;
  logic         d = 1'b0;
  logic         clk = 1'b0;
  logic         q;
  int           undecided;
  real          pad [BLOCK];
  real          vref = 0.125;
  longint       block_start = 0;
  int           block_length = 0;
  int unsigned  block_serial = 0;
  logic         rx_out;
  real          line_rise;
  real          line_fall;
  real          q_at;
  real          rx_at;

  delay_line #(.LINE("strobe_line")) line (.in(line_in), .therm, .out(line_out));
  sampler sampler (.d, .clk, .q, .undecided);
  dq_rx #(.BIT(0), .BLOCK(BLOCK)) receiver (
    .pad, .vref, .block_start, .block_length, .block_serial, .bias_on(1'b1), .out(rx_out)
  );

  always @(posedge line_out) line_rise = $realtime;
  always @(negedge line_out) line_fall = $realtime;
  always @(posedge q or negedge q) q_at = $realtime;
  always @(posedge rx_out or negedge rx_out) rx_at = $realtime;

  // Publish a ramp through Vref crossing at the given time, in blocks of 1 ps samples
  task automatic ramp(real crossing, real slope, longint stop);
    for (longint start = 0; start < stop; start += longint'(BLOCK)) begin
      if (real'(start) > $realtime) #(real'(start) - $realtime);
      for (int k = 0; k < BLOCK; k++) begin
        real age = real'(start + longint'(k)) - crossing;
        if (age < -300.0) age = -300.0;
        if (age > 300.0) age = 300.0;
        pad[k] = vref + slope * age;
      end
      block_start = start;
      block_length = BLOCK;
      block_serial++;
    end
  endtask

  initial begin
    int  code;
    real data_ps;
    real slope;
    q_at = -1.0;
    rx_at = -1.0;
    if (!$value$plusargs("case=%s", test)) $fatal(1, "model_blocks_tb: no +case given");
    if (!$value$plusargs("code=%d", code)) code = 0;
    if (!$value$plusargs("data_ps=%f", data_ps)) data_ps = 0.0;
    if (!$value$plusargs("slope=%f", slope)) slope = 1e-3;
    $display("model_blocks_tb: case %s", test);

    case (test)
      "line": begin
        for (int k = 0; k < code; k++) therm[k] = 1'b1;
        #1000 line_in = 1'b1;
        #1000 line_in = 1'b0;
        #1000;
        $display("rise_delay = %0.4f", line_rise - 1000.0);
        $display("fall_delay = %0.4f", line_fall - 2000.0);
      end
      "bad_code": begin
        therm = 127'b101;
        #1000 line_in = 1'b1;
        #1000;
        $display("no stop");
      end
      "sampler": begin
        // clk rises at 1000 ps, d rises data_ps after the sampling instant
        #(1000.0 + model_params::value("sampler_offset_ps") + data_ps);
        d = 1'b1;
      end
      "receiver": begin
        if (model_params::flag("falling")) slope = -slope;
        ramp(2000.0, slope, 4000);
        $display("crossing_delay = %0.4f", rx_at - 2000.0);
        $display("level = %0d", rx_out);
      end
      default: $fatal(1, "model_blocks_tb: unknown case %s", test);
    endcase
    #1000;
    if (test == "sampler") begin
      $display("q = %0d", q);
      $display("q_delay = %0.4f", q_at - 1000.0);
      $display("undecided = %0d", undecided);
    end
    $finish;
  end

  initial if ($test$plusargs("case=sampler")) #1000 clk = 1'b1;

endmodule
