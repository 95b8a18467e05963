`timescale 1ns / 1ps

module reset_test;

  localparam int CROSSING = 27;
  localparam int SEARCH_CLOCKS = 120;
  localparam int PROBE_CLOCKS = 40;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic restart = 1'bx;
  logic track = 1'b1;
  logic cmp = 1'bx;
  logic inputs_known = 1'b0;
  logic strobe, half, probe_up, probe_down, ready;
  logic [5:0] code;

  always #25 clk = ~clk;

  cal_search dut (
    .clk(clk), .rst_n(rst_n), .restart(restart), .track(track), .cmp(cmp),
    .strobe(strobe), .half(half), .probe_up(probe_up), .probe_down(probe_down), .code(code), .ready(ready)
  );

  // reads above at codes under the crossing, a probe moves the code read by one, and unknown while in reset
  always @(posedge strobe)
    if (inputs_known) cmp <= (int'(code) + int'(probe_up) - int'(probe_down) < CROSSING);

  int samples = 0;
  int unknown_outputs = 0;
  int probes_in_reset = 0;
  int searches = 0;
  logic checking = 1'b0;

  always @(negedge clk)
    if (checking) begin
      samples++;
      // Icarus 13 returns 1 from $isunknown of a concatenation, so the bits are reduced instead
      if ((^{strobe, half, probe_up, probe_down, code, ready}) === 1'bx) begin
        unknown_outputs++;
        $display("unknown at %0t ns: strobe %b half %b probes %b%b code %b ready %b",
                 $time, strobe, half, probe_up, probe_down, code, ready);
      end
      if ((!rst_n || !dut.reset_n) && (probe_up !== 1'b0 || probe_down !== 1'b0)) begin
        probes_in_reset++;
        $display("probe in reset at %0t ns: %b%b", $time, probe_up, probe_down);
      end
    end

  task automatic hold_reset(int clocks, logic track_level);
    rst_n = 1'b0;
    inputs_known = 1'b0;
    cmp = 1'bx;
    restart = 1'bx;
    track = track_level;
    repeat (clocks) @(posedge clk);
  endtask

  task automatic release_reset();
    @(negedge clk);
    #10;
    cmp = 1'b0;
    restart = 1'b0;
    track = 1'b1;
    inputs_known = 1'b1;
    rst_n = 1'b1;
  endtask

  task automatic search();
    int clocks = 0;
    while (!ready && clocks < SEARCH_CLOCKS) begin
      @(posedge clk);
      clocks++;
    end
    if (!ready) $fatal(1, "ready did not rise within %0d clocks", SEARCH_CLOCKS);
    searches++;
    repeat (10) @(posedge clk);
  endtask

  // a background decision under way, so that reset and restart meet a probe
  task automatic wait_probe();
    int clocks = 0;
    while (!probe_up && !probe_down && clocks < PROBE_CLOCKS) begin
      @(posedge clk);
      clocks++;
    end
    if (!probe_up && !probe_down) $fatal(1, "no probe within %0d clocks of tracking", PROBE_CLOCKS);
    #10;
  endtask

  initial begin
    // power-up with track high: the outputs are judged from the second clock in reset
    @(posedge clk);
    checking = 1'b1;
    hold_reset(4, 1'b1);
    release_reset();
    search();

    // reset in a background decision, with track still high
    wait_probe();
    rst_n = 1'b0;
    #1;
    if (probe_up !== 1'b0 || probe_down !== 1'b0) begin
      probes_in_reset++;
      $display("probe left on as rst_n fell at %0t ns: %b%b", $time, probe_up, probe_down);
    end
    hold_reset(3, 1'b1);
    release_reset();
    search();

    // reset in mid-search, with track unknown too
    hold_reset(2, 1'b1);
    release_reset();
    repeat (30) @(posedge clk);
    if (ready) $fatal(1, "the search was over before its reset");
    hold_reset(3, 1'bx);
    release_reset();
    search();

    // a restart in a background decision, with track high through it
    wait_probe();
    @(negedge clk) restart = 1'b1;
    repeat (2) @(posedge clk);
    @(negedge clk) restart = 1'b0;
    repeat (5) @(posedge clk);
    search();

    $display("searches = %0d", searches);
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("probes_in_reset = %0d", probes_in_reset);
    $finish;
  end

endmodule
