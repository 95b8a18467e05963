`timescale 1ns / 1ps

// cmp = 1 when vrep - vtap exceeds the offset, read on the strobe's rising edge with a fresh noise draw
module comparator (
  input  logic strobe,
  input  real  vrep,
  input  real  vtap,
  input  real  offset,
  input  real  noise,
  output logic cmp
);

  initial cmp = 1'b0;

  always @(posedge strobe) cmp <= (vrep - vtap - offset + noise * model_random::normal()) > 0.0;

endmodule
