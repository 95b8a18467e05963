`timescale 1ns / 1ps

// replica feed, i_sum = i_base (gain[code] - half_gain when the half cell is off - down_gain while
// probe_down is on) (1 + s (vdd - v0)), and the + probe's sink at the replica output,
// i_probe = i_base up_gain while probe_up is on, each with the part's own errors and settling with the
// gate line's time constant tau
module trim_dac (
  input  logic       clk,
  input  real        vdd,
  input  real        i_base,
  input  real        temperature,
  input  logic [5:0] code,
  input  logic       half,
  input  logic       probe_up,
  input  logic       probe_down,
  output real        i_sum,
  output real        i_probe
);

  real gain[64][model_parameters::MOST_TEMPERATURES];
  real half_gain[model_parameters::MOST_TEMPERATURES];
  real up_gain[model_parameters::MOST_TEMPERATURES];
  real down_gain[model_parameters::MOST_TEMPERATURES];
  real tau[model_parameters::MOST_TEMPERATURES];
  real sensitivity[model_parameters::MOST_TEMPERATURES];
  real nominal_vdd[model_parameters::MOST_TEMPERATURES];
  real share, feed, sink, last;
  real column[model_parameters::MOST_TEMPERATURES];
  string name;
  int codes = 64;

  initial begin
    // a bound held in a variable keeps Verilator 5.046 from unrolling this loop, which it cannot build
    for (int index = 0; index < codes; index++) begin
      name = $sformatf("dac_gain_%0d", index);
      model_parameters::series(name, column);
      gain[index] = column;
    end
    model_parameters::series("dac_half_gain", half_gain);
    model_parameters::series("dac_probe_up_gain", up_gain);
    model_parameters::series("dac_probe_down_gain", down_gain);
    model_parameters::series("dac_tau", tau);
    model_parameters::series("dac_supply_sensitivity", sensitivity);
    model_parameters::series("reference_vdd", nominal_vdd);
    i_sum = 0.0;
    i_probe = 0.0;
    last = 0.0;
  end

  function automatic real code_error(logic [5:0] value);
    real total = model_mismatch::dac_error[model_mismatch::BASE] + model_mismatch::dac_error[model_mismatch::HALF];
    for (int index = 0; index < 6; index++)
      if (value[index]) total += model_mismatch::bit_error(index);
    return total;
  endfunction

  always @(posedge clk) begin
    feed = model_parameters::blend(gain[code], temperature) + code_error(code);
    if (!half)
      feed -= model_parameters::blend(half_gain, temperature) + model_mismatch::dac_error[model_mismatch::HALF];
    if (probe_down)
      feed -= model_parameters::blend(down_gain, temperature) + model_mismatch::dac_error[model_mismatch::PROBE_DOWN];
    feed *= 1.0 + model_parameters::blend(sensitivity, temperature) * (vdd - model_parameters::blend(nominal_vdd, temperature));
    sink = probe_up
      ? model_parameters::blend(up_gain, temperature) + model_mismatch::dac_error[model_mismatch::PROBE_UP] : 0.0;

    share = 1.0 - $exp(-($realtime - last) * 1e-9 / model_parameters::blend(tau, temperature));
    i_sum <= i_sum + (i_base * feed - i_sum) * share;
    i_probe <= i_probe + (i_base * sink - i_probe) * share;
    last = $realtime;
  end

endmodule
