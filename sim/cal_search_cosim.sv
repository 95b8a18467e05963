`timescale 1ns / 1ps

// d_cosim sees one input and one output vector, most significant bit first
module cal_search_cosim (
  input  logic [4:0]  inputs,
  output logic [10:0] outputs
);

  logic       strobe;
  logic       half;
  logic       probe_up;
  logic       probe_down;
  logic       ready;
  logic [5:0] code;

  cal_search search (
    .clk(inputs[4]),
    .rst_n(inputs[3]),
    .restart(inputs[2]),
    .track(inputs[1]),
    .cmp(inputs[0]),
    .strobe(strobe),
    .half(half),
    .probe_up(probe_up),
    .probe_down(probe_down),
    .code(code),
    .ready(ready)
  );

  assign outputs = {strobe, half, probe_up, probe_down, ready, code};

endmodule
