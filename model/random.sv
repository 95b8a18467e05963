`timescale 1ns / 1ps

// seeded draws, the same sequence on every simulator
package model_random;

  int unsigned state = 32'd2463534242;

  function automatic void seed(int unsigned value);
    state = (value == 0) ? 32'd2463534242 : value;
  endfunction

  // xorshift32
  function automatic real uniform();
    state ^= state << 13;
    state ^= state >> 17;
    state ^= state << 5;
    return (real'(state) + 1.0) / 4294967297.0;
  endfunction

  // box-muller
  function automatic real normal();
    real first, second;
    first = uniform();
    second = uniform();
    return $sqrt(-2.0 * $ln(first)) * $cos(6.283185307179586 * second);
  endfunction

endpackage
