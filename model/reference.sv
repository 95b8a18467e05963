`timescale 1ns / 1ps

// untrimmed current, i_base = i0 (1 + s (vdd - v0)) with i0, v0 and s at the temperature,
// reached with the time constant tau_start
module reference (
  input  logic clk,
  input  real  vdd,
  input  real  temperature,
  input  real  tau_start,
  output real  i_base
);

  real nominal_current[model_parameters::MOST_TEMPERATURES];
  real nominal_vdd[model_parameters::MOST_TEMPERATURES];
  real sensitivity[model_parameters::MOST_TEMPERATURES];
  real target, last;

  initial begin
    model_parameters::series("reference_current", nominal_current);
    model_parameters::series("reference_vdd", nominal_vdd);
    model_parameters::series("reference_supply_sensitivity", sensitivity);
    i_base = 0.0;
    last = 0.0;
  end

  always @(posedge clk) begin
    target = (vdd > 0.0)
      ? model_parameters::blend(nominal_current, temperature)
        * (1.0 + model_parameters::blend(sensitivity, temperature) * (vdd - model_parameters::blend(nominal_vdd, temperature)))
      : 0.0;
    if (tau_start > 0.0) i_base <= i_base + (target - i_base) * (1.0 - $exp(-($realtime - last) * 1e-9 / tau_start));
    else i_base <= target;
    last = $realtime;
  end

endmodule
