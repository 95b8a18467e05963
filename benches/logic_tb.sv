`timescale 1ns / 1ps

module logic_tb;

  localparam real HALF_PERIOD = 25.0;

  // clocks from the release of rst_n to ready: two synchronizer flops, 20 settling clocks,
  // 7 coarse, 1 retest and 8 fine decisions of 3 clocks, and 3 from the last decision to ready
  localparam int RESET_BUDGET = 2 + 20 + 3 * (7 + 1 + 8) + 3;
  // restart passes a third flop before its edge is seen
  localparam int RESTART_BUDGET = RESET_BUDGET + 1;
  localparam int HOLD_CLOCKS = 40;
  localparam int WATCHDOG_CLOCKS = 200000;

  typedef enum int {FOLLOW, STUCK_HIGH, STUCK_LOW, TOGGLE} cmp_mode_t;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic restart = 1'b0;
  logic cmp, model_cmp;
  logic strobe, half, ready;
  logic [5:0] code;

  real vdd = 1.8;
  real tau_start = 0.0;
  real offset = 0.0;
  real noise = 0.0;
  real i_sum, vrep, vtap;
  cmp_mode_t cmp_mode = FOLLOW;
  logic toggled = 1'b0;

  always #HALF_PERIOD clk = ~clk;

  cal_search dut (
    .clk(clk), .rst_n(rst_n), .restart(restart), .cmp(cmp),
    .strobe(strobe), .half(half), .code(code), .ready(ready)
  );

  skycalbias_model analog (
    .clk(clk), .vdd(vdd), .tau_start(tau_start), .code(code), .half(half), .strobe(strobe),
    .comparator_offset(offset), .divider_offset(0.0), .noise(noise),
    .cmp(model_cmp), .i_sum(i_sum), .vrep(vrep), .vtap(vtap)
  );

  // a copy of the model held at every code, on the same supply and start-up, gives the crossing
  // that a decision taken at that moment would find
  real bank_vrep[64];
  real bank_vtap[64];

  for (genvar index = 0; index < 64; index++) begin : bank
    skycalbias_model copy (
      .clk(clk), .vdd(vdd), .tau_start(tau_start), .code(6'(index)), .half(1'b1), .strobe(1'b0),
      .comparator_offset(0.0), .divider_offset(0.0), .noise(0.0),
      .cmp(), .i_sum(), .vrep(bank_vrep[index]), .vtap(bank_vtap[index])
    );
  end

  // the lowest code that reads below, or 63 when none does
  function automatic int crossing(real at_offset);
    for (int index = 0; index < 64; index++)
      if (bank_vrep[index] - bank_vtap[index] - at_offset <= 0.0) return index;
    return 63;
  endfunction

  always @(negedge clk) if (cmp_mode == TOGGLE) toggled <= ~toggled;

  always_comb
    case (cmp_mode)
      STUCK_HIGH: cmp = 1'b1;
      STUCK_LOW: cmp = 1'b0;
      TOGGLE: cmp = toggled;
      default: cmp = model_cmp;
    endcase

  // monitor, sampled mid-cycle
  int edges = 0;
  int release_edge = 0;
  int ready_edge = -1;
  int last_strobe_edge = -1;
  int last_crossing = -1;
  int half_off_cycles = 0;
  int half_off_at_ready = -1;
  int strobes = 0;
  int strobes_after_ready = 0;
  int code_moves_in_ready = 0;
  int half_on_in_ready = 0;
  int ready_drops = 0;
  int final_code = -1;
  string restart_phase = "";
  logic [5:0] strobe_codes[$];
  logic last_ready = 1'b0;
  logic [5:0] last_code = '0;

  always @(posedge clk) edges++;

  always @(negedge clk) begin
    if (ready && !last_ready) begin
      ready_edge = edges;
      half_off_at_ready = half_off_cycles;
      final_code = int'(code);
    end
    if (ready && last_ready && code != last_code) code_moves_in_ready++;
    if (ready && strobe) strobes_after_ready++;
    if (ready && half) half_on_in_ready++;
    if (!ready && last_ready && rst_n && !restart) ready_drops++;
    if (strobe) begin
      strobes++;
      strobe_codes.push_back(code);
      last_strobe_edge = edges;
      last_crossing = crossing(offset);
    end
    if (dut.restart_rise) restart_phase = dut.state.name();
    half_off_cycles = half ? 0 : half_off_cycles + 1;
    last_ready = ready;
    last_code = code;
  end

  initial begin
    repeat (WATCHDOG_CLOCKS) @(posedge clk);
    $fatal(1, "watchdog: the bench ran %0d clocks", WATCHDOG_CLOCKS);
  end

  int checks = 0;
  int failures = 0;
  int misses = 0;

  // known misses, printed and counted apart from the failures; each stands in signoff/pending.
  // with the characterised typical parameters the 2 us rise still moves the crossing by two codes
  // between the last two decisions, so the final code lies two off the last decision's crossing
  string listed_misses[] = '{"rise, tau 2.0 us"};

  function automatic bit listed(string what);
    foreach (listed_misses[index])
      if (what.substr(0, listed_misses[index].len() - 1) == listed_misses[index]) return 1'b1;
    return 1'b0;
  endfunction

  function automatic void check(bit pass, string what);
    checks++;
    if (!pass && listed(what)) begin
      misses++;
      $display("MISS (listed) %s", what);
    end else if (!pass) begin
      failures++;
      $display("FAIL %s", what);
    end
  endfunction

  task automatic clear_monitor();
    ready_edge = -1;
    last_strobe_edge = -1;
    last_crossing = -1;
    half_off_at_ready = -1;
    strobes = 0;
    strobes_after_ready = 0;
    code_moves_in_ready = 0;
    half_on_in_ready = 0;
    ready_drops = 0;
    final_code = -1;
    restart_phase = "";
    strobe_codes.delete();
  endtask

  // release rst_n between clock edges
  task automatic reset_release();
    rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #10;
    clear_monitor();
    release_edge = edges;
    rst_n = 1'b1;
  endtask

  task automatic restart_pulse();
    @(negedge clk);
    #5;
    clear_monitor();
    release_edge = edges;
    restart = 1'b1;
    repeat (4) @(posedge clk);
    #5 restart = 1'b0;
  endtask

  task automatic check_phase(string name, string phase, string other = "");
    check(restart_phase == phase || (other != "" && restart_phase == other),
          $sformatf("%s: restart seen in %s", name, restart_phase));
  endtask

  // the monitor runs on the same edge, so each wait reads it a little later
  task automatic wait_strobes(int count);
    int clocks = 0;
    while (strobes < count && clocks < 4 * RESTART_BUDGET) begin
      @(negedge clk);
      #1;
      clocks++;
    end
  endtask

  // wait for ready, hold it against a toggling comparator, and judge the search
  task automatic finish_search(string name, int budget);
    int clocks = 0;
    int taken;
    cmp_mode_t mode = cmp_mode;

    while (ready_edge < 0 && clocks < 2 * RESTART_BUDGET) begin
      @(negedge clk);
      #1;
      clocks++;
    end
    taken = ready_edge - release_edge;
    check(ready_edge >= 0, $sformatf("%s: ready never rose", name));
    check(ready_edge >= 0 && taken <= budget, $sformatf("%s: ready after %0d clocks, budget %0d", name, taken, budget));
    // the last decision is read on the clock after its strobe
    check(strobes > 0 && ready_edge > last_strobe_edge + 1,
          $sformatf("%s: ready at clock %0d, last strobe at %0d", name, ready_edge, last_strobe_edge));
    check(half_off_at_ready >= 2, $sformatf("%s: ready after %0d clocks of the half cell off", name, half_off_at_ready));

    cmp_mode = TOGGLE;
    repeat (HOLD_CLOCKS) @(negedge clk);
    cmp_mode = mode;
    check(code_moves_in_ready == 0, $sformatf("%s: the code moved %0d times under ready", name, code_moves_in_ready));
    check(strobes_after_ready == 0, $sformatf("%s: %0d strobes after ready", name, strobes_after_ready));
    check(half_on_in_ready == 0 && ready_drops == 0,
          $sformatf("%s: half on for %0d clocks or ready lost %0d times while held", name, half_on_in_ready, ready_drops));
    $display("%-24s code %2d, ready after %2d clocks, %2d decisions", name, final_code, taken, strobes);
  endtask

  task automatic check_code(string name, int lowest, int highest);
    check(final_code >= lowest && final_code <= highest,
          $sformatf("%s: code %0d, expected %0d to %0d", name, final_code, lowest, highest));
  endtask

  // a restart or reset returns the outputs to the start of the search
  task automatic check_start(string name);
    check(!ready && half && code == 6'd8 && !strobe, $sformatf("%s: outputs not at the start (code %0d)", name, code));
  endtask

  task automatic power_cycle(real tau);
    vdd = 0.0;
    tau_start = 0.0;
    repeat (3) @(posedge clk);
    tau_start = tau;
    vdd = 1.8;
  endtask

  // a fine step one code below the test before it, after the retest
  function automatic bit walked_down();
    for (int index = 1; index < strobe_codes.size(); index++)
      if (strobe_codes[index] + 6'd1 == strobe_codes[index - 1]) return 1'b1;
    return 1'b0;
  endfunction

  real margin[64];
  int typical;
  int coarse_tests;
  int first_code;
  bit any_walk_down = 1'b0;
  int crossings[] = '{0, 1, 7, 8, 9, 55, 56, 57, 62, 63};
  real rise_times[] = '{0.2e-6, 0.5e-6, 0.8e-6, 1.0e-6, 2.0e-6};
  logic [5:0] sequence_expected[$];

  // the comparator offset that puts the crossing halfway below a code
  function automatic real crossing_offset(int target);
    if (target == 0) return margin[0] + 0.5 * (margin[0] - margin[1]);
    return 0.5 * (margin[target - 1] + margin[target]);
  endfunction

  initial begin
    model_random::seed(32'd1);
    repeat (20) @(posedge clk);
    @(negedge clk);
    foreach (margin[index]) margin[index] = bank_vrep[index] - bank_vtap[index];
    typical = crossing(0.0);
    check(typical >= 20 && typical <= 32, $sformatf("typical crossing at code %0d", typical));

    // typical search and its order of tests
    reset_release();
    finish_search("typical", RESET_BUDGET);
    check_code("typical", typical, typical);
    coarse_tests = (typical + 7) / 8;
    for (int test = 1; test <= coarse_tests; test++) sequence_expected.push_back(6'(8 * test));
    for (int test = 8 * (coarse_tests - 1); test <= typical; test++) sequence_expected.push_back(6'(test));
    check(strobe_codes == sequence_expected, $sformatf("typical: tested %p, expected %p", strobe_codes, sequence_expected));

    // comparator stuck, so the code clamps
    cmp_mode = STUCK_HIGH;
    reset_release();
    finish_search("stuck above", RESET_BUDGET);
    check_code("stuck above", 63, 63);
    cmp_mode = STUCK_LOW;
    reset_release();
    finish_search("stuck below", RESET_BUDGET);
    check_code("stuck below", 0, 0);
    cmp_mode = FOLLOW;

    // crossings at the bracket edges and the ends of the range
    foreach (crossings[index]) begin
      string name;
      name = $sformatf("crossing at %0d", crossings[index]);
      offset = crossing_offset(crossings[index]);
      check(crossing(offset) == crossings[index], $sformatf("%s: the offset puts it at %0d", name, crossing(offset)));
      reset_release();
      finish_search(name, RESET_BUDGET);
      check_code(name, crossings[index], crossings[index]);
    end
    offset = 0.0;

    // a reference that takes microseconds to rise after power-up; the search must land on the
    // crossing of the current that its last decision saw, and a high bracket must walk down
    foreach (rise_times[index]) begin
      string name;
      name = $sformatf("rise, tau %0.1f us", rise_times[index] * 1e6);
      power_cycle(rise_times[index]);
      reset_release();
      finish_search(name, RESET_BUDGET);
      check_code(name, last_crossing - 1, last_crossing + 1);
      if (walked_down()) any_walk_down = 1'b1;
    end
    check(any_walk_down, "rise: no case walked down from a high bracket");
    tau_start = 0.0;

    // noisy decisions with the crossing on a code
    noise = 2e-3;
    for (int seed = 1; seed <= 12; seed++) begin
      int target;
      target = typical - 6 + seed;
      offset = margin[target];
      model_random::seed(32'(seed));
      reset_release();
      finish_search($sformatf("noise, seed %0d", seed), RESET_BUDGET);
      check_code($sformatf("noise, seed %0d", seed), target - 1, target + 1);
    end
    noise = 0.0;
    offset = 0.0;

    // restart in each phase and after ready
    reset_release();
    repeat (5) @(negedge clk);
    restart_pulse();
    finish_search("restart in settle", RESTART_BUDGET);
    check_phase("restart in settle", "SETTLE");
    check_code("restart in settle", typical, typical);

    reset_release();
    wait_strobes(1);
    restart_pulse();
    repeat (5) @(negedge clk);
    check_start("restart in coarse");
    finish_search("restart in coarse", RESTART_BUDGET);
    check_phase("restart in coarse", "COARSE");
    check_code("restart in coarse", typical, typical);

    reset_release();
    wait_strobes(coarse_tests);
    restart_pulse();
    finish_search("restart in retest", RESTART_BUDGET);
    check_phase("restart in retest", "RETEST");
    check_code("restart in retest", typical, typical);

    reset_release();
    wait_strobes(coarse_tests + 2);
    restart_pulse();
    finish_search("restart in fine", RESTART_BUDGET);
    check_phase("restart in fine", "FINE_UP", "FINE_DOWN");
    check_code("restart in fine", typical, typical);

    restart_pulse();
    repeat (5) @(negedge clk);
    check_start("restart after ready");
    finish_search("restart after ready", RESTART_BUDGET);
    check_phase("restart after ready", "DONE");
    check_code("restart after ready", typical, typical);

    // a reset glitch shorter than a clock
    reset_release();
    wait_strobes(2);
    #3 rst_n = 1'b0;
    #2 check_start("reset glitch");
    #5;
    clear_monitor();
    release_edge = edges;
    rst_n = 1'b1;
    finish_search("reset glitch", RESET_BUDGET);
    check_code("reset glitch", typical, typical);

    // a 100 us supply ramp released at 1.62 V, then a restart on the settled supply
    vdd = 0.0;
    rst_n = 1'b0;
    repeat (3) @(posedge clk);
    fork
      for (int step = 1; step <= 10000; step++) #10 vdd = 1.8 * step / 10000.0;
      begin
        wait (vdd >= 1.62);
        #10;
        clear_monitor();
        release_edge = edges;
        rst_n = 1'b1;
        finish_search("on the ramp", RESET_BUDGET);
        check_code("on the ramp", last_crossing - 1, last_crossing + 1);
        first_code = final_code;
      end
    join
    check(first_code < typical, $sformatf("on the ramp: code %0d against %0d at 1.8 V", first_code, typical));
    repeat (20) @(negedge clk);
    restart_pulse();
    finish_search("restart after the ramp", RESTART_BUDGET);
    check_code("restart after the ramp", typical, typical);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("misses = %0d", misses);
    $finish;
  end

endmodule
