// Board, package and pad channel

`timescale 1ps / 1fs

// Each pad is its idle level plus every source step convolved with its
// measured step response. The response of a step is written ahead into ring
// buffers when the source moves: at 1 ps while it carries the edge and its
// reflections, and every 16 ps after that, where the tail is smooth and the
// samples interpolate it. Nothing reaches a pad before the channel's delay, so
// the pads are known that far ahead, and they are published in blocks of up
// to 64 samples at 1 ps that the receivers take in one pass.
module channel #(
  parameter int BLOCK = 64
) (
  input  real         source [10],
  input  int unsigned source_serial,
  input  logic [9:0]  terminated,
  input  logic        settle,
  output real         dq_pad [8][BLOCK],
  output real         dqs_t_pad [BLOCK],
  output real         dqs_c_pad [BLOCK],
  output longint      block_start,
  output int          block_length,
  output int unsigned block_serial
);

  localparam int     LONGEST = 28000;
  localparam longint STEP = 16;
  localparam real    TOLERANCE = 1e-6;
  localparam real    TAIL_ERROR = 2e-5;
  localparam longint SETTLE_PS = 1024;

  localparam bit [2:0] SELF = 0, AGG1 = 1, AGG2 = 2, DIFF = 3, CM = 4;
  localparam int STROBE_T = 8, STROBE_C = 9;
  localparam bit [3:0] DIFFERENCE = 8, COMMON = 9;

  real    residual [8][32768];
  real    slope [8][32768];
  real    settled [8];
  longint onset [8];
  longint length [8];
  real    fine [16][4096];
  real    coarse [16][2048];
  real    base_step [16][4096];
  real    base [16];
  real    driven [10];
  longint fine_age [8];
  longint ahead;
  longint last_tick;
  longint busy_until;
  bit     idle;
  event   wake;

  // Load one response, note where it first leaves zero, and drop its tail once
  // it stays within TOLERANCE volts per volt of the settled value
  function automatic void response(bit [2:0] kind, string name);
    real samples[$];
    longint last = 0;
    longint first = -1;
    model_params::values(name, samples);
    if (samples.size() > LONGEST) model_params::fail(name, $sformatf("holds more than %0d samples", LONGEST));
    settled[kind] = samples[samples.size() - 1];
    foreach (samples[k]) begin
      if (samples[k] - settled[kind] > TOLERANCE || settled[kind] - samples[k] > TOLERANCE) last = longint'(k);
      if (first < 0 && (samples[k] > TOLERANCE || samples[k] < -TOLERANCE)) first = longint'(k);
    end
    length[kind] = last + 2 < longint'(samples.size()) ? last + 2 : longint'(samples.size());
    onset[kind] = first > 1 ? first - 1 : 0;
    for (longint k = 0; k < length[kind]; k++) residual[kind][15'(k)] = samples[k] - settled[kind];
    for (longint k = 0; k + 1 < length[kind]; k++) slope[kind][15'(k)] = residual[kind][15'(k + 1)] - residual[kind][15'(k)];
    plan(kind, name);
    if (onset[kind] < ahead) ahead = onset[kind] > 0 ? onset[kind] : 1;
  endfunction

  // Largest error of interpolating a response at STEP beyond an age
  function automatic real tail_error(bit [2:0] kind, longint age);
    real worst = 0.0;
    for (longint point = age; point + STEP < length[kind]; point += STEP) begin
      real from = residual[kind][15'(point)];
      real to = residual[kind][15'(point + STEP)];
      for (longint k = 1; k < STEP; k++) begin
        real error = residual[kind][15'(point + k)] - from - (to - from) * real'(k) / real'(STEP);
        if (error > worst) worst = error;
        if (-error > worst) worst = -error;
      end
    end
    return worst;
  endfunction

  // Find the age from which a response interpolates within TAIL_ERROR
  function automatic void plan(bit [2:0] kind, string name);
    real    error;
    longint age;
    for (age = (onset[kind] + 2 * STEP + 127) / 128 * 128; age < 4096 - 2 * STEP; age += 128) begin
      error = tail_error(kind, age);
      if (error <= TAIL_ERROR) break;
    end
    fine_age[kind] = age < 4096 - 2 * STEP ? age : age - 128;
    $display("model: %s, %0d samples, at 1 ps from %0d to %0d ps, then every %0d ps within %0.1f uV/V",
             name, length[kind], onset[kind], fine_age[kind], STEP, error * 1e6);
  endfunction

  // Write ahead the response of a source step of delta at this instant
  function automatic void add(bit [3:0] pad, bit [2:0] kind, real delta);
    real    now = $realtime;
    longint first = longint'($ceil(now + real'(onset[kind])));
    longint last = length[kind] - 2;
    longint coarse_first = longint'($ceil((now + real'(fine_age[kind] - STEP)) / real'(STEP)));
    longint fine_stop = coarse_first * STEP;
    longint ramp = fine_stop - STEP;
    longint offset;
    real    share;
    real    seam;
    longint index;
    longint point;
    longint stop;

    if (delta == 0.0) return;
    if (first <= last_tick) first = last_tick + 1;
    offset = longint'($floor(real'(first) - now));
    share = real'(first) - now - real'(offset);
    index = fine_stop - first + offset;
    seam = index <= last ? residual[kind][15'(index)] + share * slope[kind][15'(index)] : 0.0;

    // add the settled part at the first sample that moves
    base_step[pad][12'(first)] += delta * settled[kind];

    // write each ps up to the first coarse point, less the coarse ramp into it
    stop = ramp < first + last - offset + 1 ? ramp : first + last - offset + 1;
    index = offset;
    for (longint tick = first; tick < stop; tick++) begin
      fine[pad][12'(tick)] += delta * (residual[kind][15'(index)] + share * slope[kind][15'(index)]);
      index++;
    end
    for (longint tick = ramp > first ? ramp : first; tick < fine_stop; tick++) begin
      real level;
      index = tick - first + offset;
      level = index <= last ? residual[kind][15'(index)] + share * slope[kind][15'(index)] : 0.0;
      fine[pad][12'(tick)] += delta * (level - seam * real'(tick - ramp) / real'(STEP));
    end

    // write the tail every STEP
    point = coarse_first;
    for (index = fine_stop - first + offset; index <= last; index += STEP) begin
      coarse[pad][11'(point)] += delta * (residual[kind][15'(index)] + share * slope[kind][15'(index)]);
      point++;
    end
    if ((point + 1) * STEP > busy_until) busy_until = (point + 1) * STEP;
  endfunction

  function automatic void wake_up();
    if (idle) begin
      idle = 0;
      -> wake;
    end
  endfunction

  // Sum each pad for the ticks of one block
  function automatic void publish(longint start, int count);
    for (int k = 0; k < count; k++) begin
      longint    tick = start + longint'(k);
      bit [11:0] slot = 12'(tick);
      bit [10:0] point = 11'(tick / STEP);
      real       fraction = real'(tick % STEP) / real'(STEP);
      bit        leaving = tick % STEP == STEP - 1;
      real       level [10];
      for (int pad = 0; pad < 10; pad++) begin
        bit [3:0] row = 4'(pad);
        base[row] += base_step[row][slot];
        base_step[row][slot] = 0.0;
        level[pad] = base[row] + fine[row][slot] + coarse[row][point]
                     + fraction * (coarse[row][point + 11'd1] - coarse[row][point]);
        fine[row][slot] = 0.0;
        if (leaving) coarse[row][point] = 0.0;
      end
      for (int pad = 0; pad < 8; pad++) dq_pad[pad][k] = level[pad];
      dqs_t_pad[k] = level[COMMON] + level[DIFFERENCE] / 2.0;
      dqs_c_pad[k] = level[COMMON] - level[DIFFERENCE] / 2.0;
    end
    block_start = start;
    block_length = count;
    last_tick = start + longint'(count) - 1;
    block_serial++;
  endfunction

  initial begin
    real idle_dqs[$];
    last_tick = -1;
    busy_until = 0;
    idle = 1;
    block_serial = 0;
    ahead = longint'(BLOCK);
    response(SELF, "dq_self_step");
    response(AGG1, "dq_agg1_step");
    response(AGG2, "dq_agg2_step");
    response(DIFF, "dqs_diff_step");
    response(CM, "dqs_cm_step");
    model_params::values("dqs_idle_v", idle_dqs);
    for (int pad = 0; pad < 8; pad++) base[pad] = model_params::value("dq_idle_v");
    base[DIFFERENCE] = idle_dqs[0] - idle_dqs[1];
    base[COMMON] = (idle_dqs[0] + idle_dqs[1]) / 2.0;
    foreach (driven[line]) driven[line] = 0.0;

    // publish the pads while any response is still moving, one block ahead
    forever begin
      if (last_tick + 1 >= busy_until) begin
        idle = 1;
        @(wake);
      end else begin
        automatic longint start = last_tick + 1;
        automatic longint now = longint'($ceil($realtime));
        if (now > start) start = now;
        if (real'(start) - $realtime > 0.0005) #(real'(start) - $realtime);
        publish(start, int'(busy_until - start < ahead ? busy_until - start : ahead));
        if (real'(last_tick + 1) - $realtime > 0.0005) #(real'(last_tick + 1) - $realtime);
      end
    end
  end

  // Convolve each change of a driver with the pads' step responses
  always @(source_serial or terminated) begin
    real step [10];
    automatic bit moved = 0;
    for (int line = 0; line < 10; line++) begin
      automatic real level = terminated[line] ? source[line] : 0.0;
      step[line] = level - driven[line];
      driven[line] = level;
      if (step[line] != 0.0) moved = 1;
    end
    if (moved) begin
      for (int line = 0; line < 8; line++) begin
        if (step[line] == 0.0) continue;
        add(4'(line), SELF, step[line]);
        add(4'((line + 1) % 8), AGG1, step[line]);
        add(4'((line + 7) % 8), AGG2, step[line]);
      end
      if (step[STROBE_T] != 0.0 || step[STROBE_C] != 0.0) begin
        add(DIFFERENCE, DIFF, step[STROBE_T] - step[STROBE_C]);
        add(COMMON, CM, (step[STROBE_T] + step[STROBE_C]) / 2.0);
      end
      wake_up();
    end
  end

  // Publish while the receivers settle after a Vref change
  always @(settle) begin
    automatic longint stop = (longint'($ceil($realtime)) + SETTLE_PS + STEP) / STEP * STEP;
    if (stop > busy_until) busy_until = stop;
    wake_up();
  end

endmodule
