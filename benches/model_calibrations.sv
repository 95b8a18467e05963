`timescale 1ns / 1ps

module model_calibrations;

  localparam real HALF_PERIOD = 25.0;
  localparam int READY_CLOCKS = 200;
  localparam int SETTLE_CLOCKS = 10;
  localparam real WINDOW = 45e-3;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic cmp, strobe, half, ready;
  logic [5:0] code;

  real vdd, comparator_offset, divider_offset, noise;
  real comparator_mean, comparator_sigma, divider_sigma;
  real i_sum, vrep, vtap, error;
  int calibrations, seed, file, passed, clocks;
  string csv;

  always #HALF_PERIOD clk = ~clk;

  cal_search search (
    .clk(clk), .rst_n(rst_n), .restart(1'b0), .track(1'b0), .cmp(cmp),
    .strobe(strobe), .half(half), .probe_up(), .probe_down(), .code(code), .ready(ready)
  );

  skycalbias_model analog (
    .clk(clk), .vdd(vdd), .tau_start(0.0), .code(code), .half(half), .strobe(strobe),
    .comparator_offset(comparator_offset), .divider_offset(divider_offset), .noise(noise),
    .cmp(cmp), .i_sum(i_sum), .vrep(vrep), .vtap(vtap)
  );

  function automatic real number(string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "no +%s=VALUE", name);
    return value;
  endfunction

  initial begin
    vdd = number("vdd");
    calibrations = int'(number("calibrations"));
    seed = int'(number("seed"));
    comparator_mean = number("comparator_mean");
    comparator_sigma = number("comparator_sigma");
    divider_sigma = number("divider_sigma");
    noise = number("noise");
    if (!$value$plusargs("csv=%s", csv)) $fatal(1, "no +csv=PATH");
    comparator_offset = 0.0;
    divider_offset = 0.0;

    model_random::seed(seed);
    file = $fopen(csv, "w");
    if (file == 0) $fatal(1, "cannot write %s", csv);
    $fdisplay(file, "calibration,code,error_mv");
    passed = 0;

    for (int index = 0; index < calibrations; index++) begin
      comparator_offset = comparator_mean + comparator_sigma * model_random::normal();
      divider_offset = divider_sigma * model_random::normal();

      // reset released between edges, then the search runs to ready
      rst_n = 1'b0;
      repeat (2) @(posedge clk);
      #10 rst_n = 1'b1;
      clocks = 0;
      while (!ready) begin
        @(posedge clk);
        clocks++;
        if (clocks > READY_CLOCKS) $fatal(1, "calibration %0d: no ready after %0d clocks", index, READY_CLOCKS);
      end

      // replica read once the half cell's step has settled
      repeat (SETTLE_CLOCKS) @(posedge clk);
      #10;
      error = vrep - 2.0 * vdd / 3.0;
      $fdisplay(file, "%0d,%0d,%.4f", index, code, error * 1e3);
      if (error <= WINDOW && error >= -WINDOW) passed++;
    end

    $fclose(file);
    $display("calibrations = %0d", calibrations);
    $display("passed = %0d", passed);
    $finish;
  end

endmodule
