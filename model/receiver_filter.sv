// Receiver input filter

`timescale 1ps / 1fs

// n identical first-order sections of time constant tau, each updated exactly
// over one 1 ps sample with its input taken as linear between samples:
// y1 = a y0 + b u0 + c u1, with a = exp(-1/tau), c = 1 - tau (1 - a), b = 1 - a - c
package receiver_filter;

  typedef struct {
    int  poles;
    real hold;
    real last_input;
    real from_input;
    real to_input;
    real state [3];
    bit  started;
    bit  level;
    real last_output;
    real last_cm;
  } filter_t;

  function automatic void setup(ref filter_t filter, input int poles, input real tau, input real level);
    real decay = $exp(-1.0 / tau);
    filter.poles = poles;
    filter.hold = decay;
    filter.to_input = 1.0 - tau * (1.0 - decay);
    filter.from_input = 1.0 - decay - filter.to_input;
    filter.last_input = level;
    foreach (filter.state[k]) filter.state[k] = level;
    filter.started = 1;
  endfunction

  // Advance one sample to a new input and return the last section's output
  function automatic real step(ref filter_t filter, input real level);
    real from = filter.last_input;
    real to = level;
    filter.last_input = level;
    for (int k = 0; k < filter.poles; k++) begin
      real old = filter.state[k];
      filter.state[k] = filter.hold * old + filter.from_input * from + filter.to_input * to;
      from = old;
      to = filter.state[k];
    end
    return to;
  endfunction

  // Take one sample of the input and its common mode, starting the filter on
  // the first. Returns 1 when the output changes level, with share, the
  // crossing's place within the sample (0 at the previous sample, 1 at this
  // one), and the common mode at the crossing. A first sample above zero
  // counts as a rise at the sample itself.
  function automatic bit crossing(ref filter_t filter, input int poles, input real tau, input real level,
                               input real cm, output real share, output real cross_cm);
    real output_level;
    bit  changed;
    share = 1.0;
    cross_cm = cm;
    if (!filter.started) begin
      setup(filter, poles, tau, level);
      output_level = level;
      filter.level = output_level > 0.0;
      changed = filter.level;
    end else begin
      output_level = step(filter, level);
      changed = (output_level > 0.0) != filter.level;
      if (changed) begin
        share = filter.last_output / (filter.last_output - output_level);
        cross_cm = filter.last_cm + share * (cm - filter.last_cm);
        filter.level = output_level > 0.0;
      end
    end
    filter.last_output = output_level;
    filter.last_cm = cm;
    return changed;
  endfunction

endpackage
