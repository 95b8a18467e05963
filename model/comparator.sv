`timescale 1ns / 1ps

// cmp = (vrep - vtap - offset + noise n) > 0, with a fresh normal draw n at every strobe
module comparator (
  input  logic strobe,
  input  real  vrep,
  input  real  vtap,
  input  real  offset,
  input  real  noise,
  output logic cmp
);

  initial cmp = 1'b0;

  // decide 1 ns after the strobe, as the latch does, so the inputs are read after that clock's updates
  always @(posedge strobe) begin
    #1;
    cmp = (vrep - vtap - offset + noise * model_random::normal()) > 0.0;
  end

endmodule
