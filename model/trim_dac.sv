`timescale 1ns / 1ps

// trimmed current, i_sum = i_base (gain[code] - half_gain when the half cell is off),
// settling with the gate line's time constant tau
module trim_dac (
  input  logic       clk,
  input  real        i_base,
  input  logic [5:0] code,
  input  logic       half,
  output real        i_sum
);

  real gain[64];
  real half_gain, tau;
  real target, last;

  initial begin
    for (int index = 0; index < 64; index++)
      gain[index] = model_parameters::value($sformatf("dac_gain_%0d", index));
    half_gain = model_parameters::value("dac_half_gain");
    tau = model_parameters::value("dac_tau");
    i_sum = 0.0;
    last = 0.0;
  end

  always @(posedge clk) begin
    target = i_base * (gain[code] - (half ? 0.0 : half_gain));
    i_sum <= i_sum + (target - i_sum) * (1.0 - $exp(-($realtime - last) * 1e-9 / tau));
    last = $realtime;
  end

endmodule
