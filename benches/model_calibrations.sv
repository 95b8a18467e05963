`timescale 1ns / 1ps

module model_calibrations;

  localparam real HALF_PERIOD = 25.0;
  localparam int READY_CLOCKS = 200;
  localparam int SETTLE_CLOCKS = 10;
  localparam real WINDOW = 45e-3;
  localparam real COLDEST = -40.0;
  localparam real HOTTEST = 105.0;
  localparam real RIPPLE_FREQUENCY = 1e6;
  localparam real TWO_PI = 6.283185307179586;
  localparam int MOST_COPIES = 100;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic track = 1'b0;
  logic cmp, strobe, half, probe_up, probe_down, ready;
  logic [5:0] code;

  real vdd, supply, temperature, comparator_offset, divider_offset, noise;
  real comparator_mean, comparator_sigma, divider_sigma, ripple, ripple_phase;
  real i_sum, vrep, vtap, error;
  int calibrations, seed, file, passed, clocks, ready_code;
  string mode, csv;
  real dac_copies[MOST_COPIES][10];
  int copies = 0;

  always #HALF_PERIOD clk = ~clk;

  cal_search search (
    .clk(clk), .rst_n(rst_n), .restart(1'b0), .track(track), .cmp(cmp),
    .strobe(strobe), .half(half), .probe_up(probe_up), .probe_down(probe_down), .code(code), .ready(ready)
  );

  skycalbias_model analog (
    .clk(clk), .vdd(vdd), .temperature(temperature), .tau_start(0.0), .code(code), .half(half),
    .probe_up(probe_up), .probe_down(probe_down), .strobe(strobe),
    .comparator_offset(comparator_offset), .divider_offset(divider_offset), .noise(noise),
    .cmp(cmp), .i_sum(i_sum), .vrep(vrep), .vtap(vtap)
  );

  // supply with its ripple, updated at both clock edges, so the strobe 1 ns later reads it 1 ns old
  always @(clk) vdd = supply + ripple * $sin(TWO_PI * RIPPLE_FREQUENCY * $realtime * 1e-9 + ripple_phase);

  function automatic real number(string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "no +%s=VALUE", name);
    return value;
  endfunction

  // one line "copy base bit0 .. bit5 half up down" a copy, errors as shares of the reference current
  task automatic read_copies();
    string path, line;
    int handle, index;
    real base, bit0, bit1, bit2, bit3, bit4, bit5, half_cell, up, down;
    if (!$value$plusargs("copies=%s", path)) return;
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "cannot open %s", path);
    while ($fgets(line, handle) > 0) begin
      if (line.len() == 0 || line[0] == "#") continue;
      if ($sscanf(line, "%d %f %f %f %f %f %f %f %f %f %f", index, base, bit0, bit1, bit2, bit3, bit4, bit5,
                  half_cell, up, down) != 11)
        $fatal(1, "%s: a line that is not a copy", path);
      if (index != copies) $fatal(1, "%s: copy %0d out of order", path, index);
      if (copies == MOST_COPIES) $fatal(1, "%s holds more than %0d copies", path, MOST_COPIES);
      dac_copies[copies] = '{base, bit0, bit1, bit2, bit3, bit4, bit5, half_cell, up, down};
      copies++;
    end
    $fclose(handle);
    if (copies == 0) $fatal(1, "%s holds no copies", path);
  endtask

  // the part's offsets, its DAC copy in turn and the ripple's phase
  task automatic draw_part(int index);
    comparator_offset = comparator_mean + comparator_sigma * model_random::normal();
    divider_offset = divider_sigma * model_random::normal();
    ripple_phase = TWO_PI * model_random::uniform();
    for (int term = 0; term < 10; term++)
      model_mismatch::dac_error[term] = (copies > 0) ? dac_copies[index % copies][term] : 0.0;
  endtask

  // reset released between edges, then the search runs to ready
  task automatic calibrate(int index);
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #10 rst_n = 1'b1;
    clocks = 0;
    while (!ready) begin
      @(posedge clk);
      clocks++;
      if (clocks > READY_CLOCKS) $fatal(1, "part %0d: no ready after %0d clocks", index, READY_CLOCKS);
    end
    ready_code = int'(code);
  endtask

  // the error mid-cycle, skipped while a probe is on and for a clock after it
  int probe_clocks;
  real worst;

  task automatic watch_clock();
    @(negedge clk);
    probe_clocks = (probe_up || probe_down) ? 2 : (probe_clocks > 0 ? probe_clocks - 1 : 0);
    error = vrep - 2.0 * vdd / 3.0;
    if (probe_clocks == 0 && (error > worst || -error > worst)) worst = error > 0.0 ? error : -error;
  endtask

  // one foreground calibration a part
  task automatic search_parts();
    $fdisplay(file, "calibration,code,error_mv");
    for (int index = 0; index < calibrations; index++) begin
      draw_part(index);
      calibrate(index);

      // replica read once the half cell's step has settled
      repeat (SETTLE_CLOCKS) @(posedge clk);
      #10;
      error = vrep - 2.0 * vdd / 3.0;
      $fdisplay(file, "%0d,%0d,%.4f", index, code, error * 1e3);
      if (error <= WINDOW && error >= -WINDOW) passed++;
    end
  endtask

  // each part swept over temperature after its first ready, its largest error kept; the first part's
  // temperature, code and error are traced every 17 clocks with the probes off, and not every 20, which
  // is one period of the ripple and would read it at one phase
  task automatic sweep_parts(real rate, real window);
    real start, moment;
    int moves, trace, step;
    string trace_path;
    logic [5:0] last;
    trace = 0;
    if ($value$plusargs("trace=%s", trace_path)) begin
      trace = $fopen(trace_path, "w");
      if (trace == 0) $fatal(1, "cannot write %s", trace_path);
      $fdisplay(trace, "temperature_c,code,error_mv");
    end
    $fdisplay(file, "calibration,start_c,ready_code,final_code,moves,worst_mv");
    for (int index = 0; index < calibrations; index++) begin
      draw_part(index);
      start = COLDEST + (HOTTEST - COLDEST) * model_random::uniform();
      temperature = start;
      calibrate(index);

      // to the hottest end, the coldest and back at rate kelvin a microsecond, one clock a step
      worst = 0.0;
      probe_clocks = 0;
      moves = 0;
      last = code;
      moment = 0.0;
      step = 0;
      while (moment < (HOTTEST - start) + (HOTTEST - COLDEST) + (start - COLDEST)) begin
        moment += rate * 2.0 * HALF_PERIOD * 1e-3;
        if (moment < HOTTEST - start) temperature = start + moment;
        else if (moment < (HOTTEST - start) + (HOTTEST - COLDEST)) temperature = HOTTEST - (moment - (HOTTEST - start));
        else temperature = COLDEST + (moment - (HOTTEST - start) - (HOTTEST - COLDEST));
        watch_clock();
        if (code != last) moves++;
        last = code;
        if (trace != 0 && index == 0 && probe_clocks == 0 && step % 17 == 0)
          $fdisplay(trace, "%.3f,%0d,%.4f", temperature, code, error * 1e3);
        step++;
      end
      $fdisplay(file, "%0d,%.3f,%0d,%0d,%0d,%.4f", index, start, ready_code, code, moves, worst * 1e3);
      if (worst <= window) passed++;
      temperature = start;
    end
    if (trace != 0) $fclose(trace);
  endtask

  // code moves of each part held at one temperature
  task automatic cycle_parts(int decisions);
    int moves, seen;
    logic [5:0] last;
    $fdisplay(file, "calibration,temperature_c,code,moves");
    for (int index = 0; index < calibrations; index++) begin
      draw_part(index);
      temperature = COLDEST + (HOTTEST - COLDEST) * model_random::uniform();
      calibrate(index);
      moves = 0;
      seen = 0;
      last = code;
      while (seen < decisions) begin
        @(negedge clk);
        if (strobe) seen++;
        if (code != last) moves++;
        last = code;
      end
      $fdisplay(file, "%0d,%.3f,%0d,%0d", index, temperature, code, moves);
      if (moves <= 1) passed++;
    end
  endtask

  // one part without mismatch whose supply steps once
  task automatic step_part(real final_supply, real step_at, real stop_at);
    real changed = 0.0;
    logic [5:0] last;
    draw_part(0);
    calibrate(0);
    last = code;
    while ($realtime < stop_at) begin
      @(negedge clk);
      if ($realtime >= step_at) supply = final_supply;
      if (code != last) changed = $realtime;
      last = code;
    end
    $display("ready_code = %0d", ready_code);
    $display("final_code = %0d", code);
    $display("last_move_us = %.3f", changed * 1e-3);
    passed = 1;
  endtask

  initial begin
    if (!$value$plusargs("mode=%s", mode)) mode = "search";
    supply = number("vdd");
    vdd = supply;
    temperature = number("temperature");
    calibrations = int'(number("calibrations"));
    seed = int'(number("seed"));
    comparator_mean = number("comparator_mean");
    comparator_sigma = number("comparator_sigma");
    divider_sigma = number("divider_sigma");
    noise = number("noise");
    ripple = number("ripple");
    track = int'(number("track")) != 0;
    if (!$value$plusargs("csv=%s", csv)) $fatal(1, "no +csv=PATH");
    read_copies();
    comparator_offset = 0.0;
    divider_offset = 0.0;

    model_random::seed(seed);
    file = $fopen(csv, "w");
    if (file == 0) $fatal(1, "cannot write %s", csv);
    passed = 0;

    if (mode == "search") search_parts();
    else if (mode == "sweep") sweep_parts(number("rate"), number("window"));
    else if (mode == "cycle") cycle_parts(int'(number("decisions")));
    else if (mode == "step") step_part(number("final_vdd"), number("step_at"), number("stop_at"));
    else $fatal(1, "no mode %s", mode);

    $fclose(file);
    $display("calibrations = %0d", calibrations);
    $display("passed = %0d", passed);
    $finish;
  end

endmodule
