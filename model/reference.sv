`timescale 1ns / 1ps

// untrimmed current, i_base = i0 (1 + s (vdd - v0)), reached with the time constant tau_start
module reference (
  input  logic clk,
  input  real  vdd,
  input  real  tau_start,
  output real  i_base
);

  real i_nominal, v_nominal, sensitivity;
  real target, last;

  initial begin
    i_nominal = model_parameters::value("reference_current");
    v_nominal = model_parameters::value("reference_vdd");
    sensitivity = model_parameters::value("reference_supply_sensitivity");
    i_base = 0.0;
    last = 0.0;
  end

  always @(posedge clk) begin
    target = (vdd > 0.0) ? i_nominal * (1.0 + sensitivity * (vdd - v_nominal)) : 0.0;
    if (tau_start > 0.0) i_base <= i_base + (target - i_base) * (1.0 - $exp(-($realtime - last) * 1e-9 / tau_start));
    else i_base <= target;
    last = $realtime;
  end

endmodule
