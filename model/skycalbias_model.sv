`timescale 1ns / 1ps

// the analog blocks around the search; the bench drives the supply and draws the offsets
module skycalbias_model (
  input  logic       clk,
  input  real        vdd,
  input  real        tau_start,
  input  logic [5:0] code,
  input  logic       half,
  input  logic       strobe,
  input  real        comparator_offset,
  input  real        divider_offset,
  input  real        noise,
  output logic       cmp,
  output real        i_sum,
  output real        vrep,
  output real        vtap
);

  real i_base;

  reference reference (.clk(clk), .vdd(vdd), .tau_start(tau_start), .i_base(i_base));
  trim_dac trim_dac (.clk(clk), .i_base(i_base), .code(code), .half(half), .i_sum(i_sum));
  replica replica (.vdd(vdd), .i_sum(i_sum), .vrep(vrep));
  divider divider (.vdd(vdd), .offset(divider_offset), .vtap(vtap));
  comparator comparator (
    .strobe(strobe), .vrep(vrep), .vtap(vtap), .offset(comparator_offset), .noise(noise), .cmp(cmp)
  );

endmodule
