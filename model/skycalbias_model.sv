`timescale 1ns / 1ps

// the analog blocks around the search; the bench drives the supply and temperature and draws the offsets
module skycalbias_model (
  input  logic       clk,
  input  real        vdd,
  input  real        temperature,
  input  real        tau_start,
  input  logic [5:0] code,
  input  logic       half,
  input  logic       probe_up,
  input  logic       probe_down,
  input  logic       strobe,
  input  real        comparator_offset,
  input  real        divider_offset,
  input  real        noise,
  output logic       cmp,
  output real        i_sum,
  output real        vrep,
  output real        vtap
);

  real i_base, i_probe;

  reference reference (.clk(clk), .vdd(vdd), .temperature(temperature), .tau_start(tau_start), .i_base(i_base));
  trim_dac trim_dac (
    .clk(clk), .vdd(vdd), .i_base(i_base), .temperature(temperature), .code(code), .half(half),
    .probe_up(probe_up), .probe_down(probe_down), .i_sum(i_sum), .i_probe(i_probe)
  );
  replica replica (.vdd(vdd), .temperature(temperature), .i_sum(i_sum), .i_probe(i_probe), .vrep(vrep));
  divider divider (.vdd(vdd), .temperature(temperature), .offset(divider_offset), .vtap(vtap));
  comparator comparator (
    .strobe(strobe), .vrep(vrep), .vtap(vtap), .offset(comparator_offset), .noise(noise), .cmp(cmp)
  );

endmodule
