`timescale 1ns / 1ps

// one part's DAC errors as shares of the reference current, drawn by the bench for each part:
// the 27-unit base, bits 0 to 5, the half cell and the two probe units
package model_mismatch;

  localparam int BASE = 0;
  localparam int HALF = 7;
  localparam int PROBE_UP = 8;
  localparam int PROBE_DOWN = 9;

  real dac_error[10];

  function automatic real bit_error(int index);
    return dac_error[1 + index];
  endfunction

endpackage
