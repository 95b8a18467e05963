`timescale 1ns / 1ps

module reset_test;

  localparam int CROSSING = 27;
  localparam int SEARCH_CLOCKS = 120;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic restart = 1'bx;
  logic cmp = 1'bx;
  logic inputs_known = 1'b0;
  logic strobe, half, ready;
  logic [5:0] code;

  always #25 clk = ~clk;

  cal_search dut (
    .clk(clk), .rst_n(rst_n), .restart(restart), .cmp(cmp),
    .strobe(strobe), .half(half), .code(code), .ready(ready)
  );

  // reads above at codes under the crossing, and unknown while in reset
  always @(posedge strobe) if (inputs_known) cmp <= (code < CROSSING);

  int samples = 0;
  int unknown_outputs = 0;
  int searches = 0;
  logic checking = 1'b0;

  always @(negedge clk)
    if (checking) begin
      samples++;
      // Icarus 13 returns 1 from $isunknown of a concatenation, so the bits are reduced instead
      if ((^{strobe, half, code, ready}) === 1'bx) begin
        unknown_outputs++;
        $display("unknown at %0t ns: strobe %b half %b code %b ready %b", $time, strobe, half, code, ready);
      end
    end

  task automatic hold_reset(int clocks);
    rst_n = 1'b0;
    inputs_known = 1'b0;
    cmp = 1'bx;
    restart = 1'bx;
    repeat (clocks) @(posedge clk);
  endtask

  task automatic release_reset();
    @(negedge clk);
    #10;
    cmp = 1'b0;
    restart = 1'b0;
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

  initial begin
    // power-up: the outputs are judged from the second clock in reset
    @(posedge clk);
    checking = 1'b1;
    hold_reset(4);
    release_reset();
    search();

    // reset again in mid-search, with the inputs unknown once more
    repeat (30) @(posedge clk);
    hold_reset(3);
    release_reset();
    search();

    // a restart after ready
    @(negedge clk) restart = 1'b1;
    repeat (2) @(posedge clk);
    @(negedge clk) restart = 1'b0;
    repeat (5) @(posedge clk);
    search();

    $display("searches = %0d", searches);
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
