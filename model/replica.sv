`timescale 1ns / 1ps

// vrep = vdd - (r i + k i^2), the load drop of the quarter-scale half-circuit against the trimmed current
module replica (
  input  real vdd,
  input  real i_sum,
  output real vrep
);

  real resistance, curvature;

  initial begin
    resistance = model_parameters::value("replica_resistance");
    curvature = model_parameters::value("replica_curvature");
  end

  always_comb vrep = vdd - (resistance * i_sum + curvature * i_sum * i_sum);

endmodule
