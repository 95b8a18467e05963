`timescale 1ns / 1ps

// d_cosim sees one input and one output vector, most significant bit first
module cal_search_cosim (
  input  logic [3:0] inputs,
  output logic [8:0] outputs
);

  logic       strobe;
  logic       half;
  logic       ready;
  logic [5:0] code;

  cal_search search (
    .clk(inputs[3]),
    .rst_n(inputs[2]),
    .restart(inputs[1]),
    .cmp(inputs[0]),
    .strobe(strobe),
    .half(half),
    .code(code),
    .ready(ready)
  );

  assign outputs = {strobe, half, ready, code};

endmodule
