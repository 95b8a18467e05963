`timescale 1ns / 1ps

// vrep = vdd - (r i + k i^2 + q (vdd - v0)) - r_probe i_probe, the load drop of the quarter-scale
// half-circuit against the trimmed current and the supply, and the + probe's sink through the load alone
module replica (
  input  real vdd,
  input  real temperature,
  input  real i_sum,
  input  real i_probe,
  output real vrep
);

  real resistance[model_parameters::MOST_TEMPERATURES];
  real curvature[model_parameters::MOST_TEMPERATURES];
  real probe_resistance[model_parameters::MOST_TEMPERATURES];
  real slope[model_parameters::MOST_TEMPERATURES];
  real nominal_vdd[model_parameters::MOST_TEMPERATURES];

  initial begin
    model_parameters::series("replica_resistance", resistance);
    model_parameters::series("replica_curvature", curvature);
    model_parameters::series("replica_probe_resistance", probe_resistance);
    model_parameters::series("replica_supply_slope", slope);
    model_parameters::series("replica_vdd", nominal_vdd);
  end

  always_comb
    vrep = vdd - (model_parameters::blend(resistance, temperature) * i_sum
                  + model_parameters::blend(curvature, temperature) * i_sum * i_sum
                  + model_parameters::blend(slope, temperature) * (vdd - model_parameters::blend(nominal_vdd, temperature)))
           - model_parameters::blend(probe_resistance, temperature) * i_probe;

endmodule
