`timescale 1ns / 1ps

// vtap = ratio vdd + offset, the offset drawn from the mismatch copies
module divider (
  input  real vdd,
  input  real offset,
  output real vtap
);

  real ratio;

  initial ratio = model_parameters::value("divider_ratio");

  always_comb vtap = ratio * vdd + offset;

endmodule
