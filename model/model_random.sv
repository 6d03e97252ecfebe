// Seeded random numbers

`timescale 1ps / 1fs

// Every block draws from its own splitmix64 stream, so a change in one block's
// draws leaves the others alone.
package model_random;

  function automatic longint unsigned stream(int seed, int number);
    return 64'h9E3779B97F4A7C15 * 64'(seed) ^ 64'hD1B54A32D192ED03 * 64'(number + 1);
  endfunction

  function automatic longint unsigned next(inout longint unsigned state);
    longint unsigned z;
    state = state + 64'h9E3779B97F4A7C15;
    z = state;
    z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
    z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
    return z ^ (z >> 31);
  endfunction

  function automatic real uniform(inout longint unsigned state);
    return (real'(next(state) >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian(inout longint unsigned state);
    real first = uniform(state);
    real second = uniform(state);
    return $sqrt(-2.0 * $ln(first)) * $cos(6.283185307179586 * second);
  endfunction

endpackage
