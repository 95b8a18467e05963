`timescale 1ns / 1ps

// vtap = ratio vdd + offset, the ratio at the temperature and the offset drawn from the mismatch copies
module divider (
  input  real vdd,
  input  real temperature,
  input  real offset,
  output real vtap
);

  real ratio[model_parameters::MOST_TEMPERATURES];

  initial model_parameters::series("divider_ratio", ratio);

  always_comb vtap = model_parameters::blend(ratio, temperature) * vdd + offset;

endmodule
