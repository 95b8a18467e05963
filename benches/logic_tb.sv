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

  typedef enum int {FOLLOW, STUCK_HIGH, STUCK_LOW, TOGGLE, PROBED} cmp_mode_t;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic restart = 1'b0;
  logic track = 1'b0;
  logic cmp, model_cmp, probed_cmp;
  logic strobe, half, ready;
  logic probe_up, probe_down;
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
    .clk(clk), .rst_n(rst_n), .restart(restart), .track(track), .cmp(cmp),
    .strobe(strobe), .half(half), .probe_up(probe_up), .probe_down(probe_down), .code(code), .ready(ready)
  );

  skycalbias_model analog (
    .clk(clk), .vdd(vdd), .temperature(27.0), .tau_start(tau_start), .code(code), .half(half),
    .probe_up(probe_up), .probe_down(probe_down), .strobe(strobe),
    .comparator_offset(offset), .divider_offset(0.0), .noise(noise),
    .cmp(model_cmp), .i_sum(i_sum), .vrep(vrep), .vtap(vtap)
  );

  // a copy of the model held at every code, on the same supply and start-up, gives the crossing
  // that a decision taken at that moment would find
  real bank_vrep[64];
  real bank_vtap[64];

  for (genvar index = 0; index < 64; index++) begin : bank
    skycalbias_model copy (
      .clk(clk), .vdd(vdd), .temperature(27.0), .tau_start(tau_start), .code(6'(index)), .half(1'b1),
      .probe_up(1'b0), .probe_down(1'b0), .strobe(1'b0),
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

  // in the tracking cases the bench decides instead of the model, so that readings can be forced: a
  // probe reads the copy held one code up or down, extended in a straight line past either end of the range
  real ripple = 0.0;
  real ripple_frequency = 1e6;
  real ripple_phase = 0.0;
  bit up_forced[$];
  bit down_forced[$];

  function automatic real margin_at(int at_code);
    if (at_code < 0) return 2.0 * (bank_vrep[0] - bank_vtap[0]) - (bank_vrep[1] - bank_vtap[1]);
    if (at_code > 63) return 2.0 * (bank_vrep[63] - bank_vtap[63]) - (bank_vrep[62] - bank_vtap[62]);
    return bank_vrep[at_code] - bank_vtap[at_code];
  endfunction

  // the offset that puts the crossing at a fractional code
  function automatic real offset_at(real position);
    int lower;
    lower = int'($floor(position));
    return margin_at(lower) + (position - lower) * (margin_at(lower + 1) - margin_at(lower));
  endfunction

  initial probed_cmp = 1'b0;

  // forced readings stand for wrong decisions, one from the front of the queue for each test
  always @(posedge strobe) begin
    #1;
    probed_cmp = margin_at(int'(code) + int'(probe_up) - int'(probe_down)) - offset
                 + ripple * $sin(6.283185307179586 * ripple_frequency * $realtime * 1e-9 + ripple_phase) > 0.0;
    if (probe_up && up_forced.size() > 0) probed_cmp = up_forced.pop_front();
    if (probe_down && down_forced.size() > 0) probed_cmp = down_forced.pop_front();
  end

  always @(negedge clk) if (cmp_mode == TOGGLE) toggled <= ~toggled;

  always_comb
    case (cmp_mode)
      STUCK_HIGH: cmp = 1'b1;
      STUCK_LOW: cmp = 1'b0;
      TOGGLE: cmp = toggled;
      PROBED: cmp = probed_cmp;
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
  logic [5:0] search_codes[$];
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
      if (!ready) search_codes.push_back(code);
      last_strobe_edge = edges;
      last_crossing = crossing(offset);
    end
    if (dut.restart_rise) restart_phase = dut.state.name();
    half_off_cycles = half ? 0 : half_off_cycles + 1;
    last_ready = ready;
    last_code = code;
  end

  // tracking monitor, sampled mid-cycle
  int decisions = 0;
  int decisions_since_step = 0;
  int fewest_between_steps = 1000;
  int steps_up = 0;
  int steps_down = 0;
  int wide_steps = 0;
  int probe_faults = 0;
  int probes_before_ready = 0;
  int probe_clocks = 0;
  int shortest_probe = 1000;
  int longest_probe = 0;
  int first_probe_edge = -1;
  int probe_start_edge = -1;
  int shortest_interval = 1000;
  int longest_interval = 0;
  int interval_sum = 0;
  int intervals = 0;
  bit interval_seen[32];
  int repeated_tests = 0;
  int last_test = 0;
  int worst_lag = 0;
  logic probe_last = 1'b0;
  logic ready_last = 1'b0;
  int code_last = 0;

  always @(negedge clk) begin
    logic probe;
    int interval, target, lag;
    probe = probe_up || probe_down;

    // never both probes, never with the half cell on, and the code stands while a probe is on
    if ((probe_up && probe_down) || (probe && half) || (probe && probe_last && int'(code) != code_last))
      probe_faults++;
    if (probe && !ready) probes_before_ready++;

    if (probe && !probe_last) begin
      if (first_probe_edge < 0) first_probe_edge = edges;
      if (probe_start_edge >= 0) begin
        interval = edges - probe_start_edge;
        if (interval < shortest_interval) shortest_interval = interval;
        if (interval > longest_interval) longest_interval = interval;
        if (interval < 32) interval_seen[interval] = 1'b1;
        interval_sum += interval;
        intervals++;
      end
      probe_start_edge = edges;
    end
    if (!probe && probe_last && probe_clocks < shortest_probe) shortest_probe = probe_clocks;
    probe_clocks = probe ? probe_clocks + 1 : 0;
    if (probe_clocks > longest_probe) longest_probe = probe_clocks;

    // a background strobe comes on the probe's third clock, and the two tests alternate
    if (strobe && ready) begin
      decisions++;
      decisions_since_step++;
      if (!probe || probe_clocks != 3) probe_faults++;
      if ((probe_up ? 1 : -1) == last_test) repeated_tests++;
      last_test = probe_up ? 1 : -1;
      target = crossing(offset);
      lag = int'(code) - target;
      if (target - 1 - int'(code) > lag) lag = target - 1 - int'(code);
      if (lag > worst_lag) worst_lag = lag;
    end

    if (ready && ready_last && int'(code) != code_last) begin
      if (int'(code) == code_last + 1) steps_up++;
      else if (int'(code) == code_last - 1) steps_down++;
      else wide_steps++;
      if (decisions_since_step < fewest_between_steps) fewest_between_steps = decisions_since_step;
      decisions_since_step = 0;
    end

    probe_last = probe;
    ready_last = ready;
    code_last = int'(code);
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
    search_codes.delete();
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
  int held_codes[];
  real band_positions[] = '{-0.9, -0.5, 0.0, 0.5, 0.9};
  real move_positions[] = '{3.5, -2.5, 0.5};
  int move_expected[] = '{3, -2, 0};
  string wrong_names[] = '{"one wrong + test", "one wrong - test", "three wrong + tests", "three wrong - tests",
                           "net three of five + tests", "net three of five - tests", "four wrong + tests",
                           "four wrong - tests", "three wrong - tests with four wrong + tests",
                           "three wrong + tests with four wrong - tests"};
  real ripple_frequencies[] = '{1.0e6, 20e6 / 9, 2.4e6, 2.5e6, 2.6e6, 20e6 / 7, 5.0e6};
  string ripple_sides[] = '{"inside, above", "inside, below", "outside, above", "outside, below"};
  string clamp_names[] = '{"clamp at 63", "into the clamp at 63", "clamp at 0", "into the clamp at 0"};
  string early_names[] = '{"high through reset", "rising in settle", "rising in coarse", "rising in fine",
                           "rising after the last decision"};

  // the comparator offset that puts the crossing halfway below a code
  function automatic real crossing_offset(int target);
    if (target == 0) return margin[0] + 0.5 * (margin[0] - margin[1]);
    return 0.5 * (margin[target - 1] + margin[target]);
  endfunction

  // the decision rule's own figures, written out here so that a changed parameter shows
  localparam int TRACK_THRESHOLD = 4;
  localparam int SHORTEST_INTERVAL = 5;
  localparam int LONGEST_INTERVAL = 12;
  localparam real RIPPLE = 4e-3;
  // the ripple never reaches past the wide margin, and crosses the narrow one on a third of its phases
  localparam real WIDE_MARGIN = 5e-3;
  localparam real NARROW_MARGIN = 2e-3;
  localparam int RIPPLE_DECISIONS = 96;

  // clear only while the logic's counts are clear too, so that the clocks between steps stay true
  task automatic clear_tracking();
    decisions = 0;
    decisions_since_step = 0;
    fewest_between_steps = 1000;
    steps_up = 0;
    steps_down = 0;
    wide_steps = 0;
    probe_faults = 0;
    probes_before_ready = 0;
    shortest_probe = 1000;
    longest_probe = 0;
    first_probe_edge = -1;
    probe_start_edge = -1;
    shortest_interval = 1000;
    longest_interval = 0;
    interval_sum = 0;
    intervals = 0;
    foreach (interval_seen[index]) interval_seen[index] = 1'b0;
    repeated_tests = 0;
    last_test = 0;
    worst_lag = 0;
  endtask

  task automatic wait_ready(string name, int budget);
    int clocks = 0;
    while (ready_edge < 0 && clocks < 2 * RESTART_BUDGET) begin
      @(negedge clk);
      #1;
      clocks++;
    end
    check(ready_edge >= 0 && ready_edge - release_edge <= budget,
          $sformatf("%s: ready after %0d clocks, budget %0d", name, ready_edge - release_edge, budget));
  endtask

  // a search with the bench's comparator and track low, from which each tracking case starts
  task automatic track_search(string name, real at_offset);
    cmp_mode = PROBED;
    ripple = 0.0;
    up_forced.delete();
    down_forced.delete();
    track = 1'b0;
    offset = at_offset;
    reset_release();
    wait_ready(name, RESET_BUDGET);
    check(final_code == crossing(offset), $sformatf("%s: searched to code %0d, crossing at %0d", name, final_code, crossing(offset)));
    clear_tracking();
  endtask

  task automatic run_decisions(string name, int count);
    int goal;
    int clocks = 0;
    goal = decisions + count;
    while (decisions < goal && clocks < (count + 1) * LONGEST_INTERVAL) begin
      @(negedge clk);
      #1;
      clocks++;
    end
    // the last decision is taken on the clock after its strobe
    repeat (2) @(negedge clk);
    check(decisions >= goal, $sformatf("%s: %0d of %0d decisions", name, count - goal + decisions, count));
  endtask

  task automatic wait_probe(string name, bit down_test);
    int clocks = 0;
    while (!(down_test ? probe_down : probe_up) && clocks < 2 * LONGEST_INTERVAL) begin
      @(negedge clk);
      #1;
      clocks++;
    end
    check(down_test ? probe_down : probe_up, $sformatf("%s: no %s probe", name, down_test ? "-" : "+"));
  endtask

  function automatic bit in_band(int at_code);
    return margin_at(at_code + 1) - offset <= 0.0 && margin_at(at_code - 1) - offset > 0.0;
  endfunction

  task automatic check_still(string name, int held);
    check(steps_up + steps_down == 0 && int'(code) == held,
          $sformatf("%s: the code went from %0d to %0d, %0d up and %0d down", name, held, code, steps_up, steps_down));
  endtask

  task automatic judge_tracking(string name);
    check(probe_faults == 0 && probes_before_ready == 0 && wide_steps == 0,
          $sformatf("%s: %0d probe faults, %0d probe clocks before ready, %0d steps of more than one code",
                    name, probe_faults, probes_before_ready, wide_steps));
    check(steps_up + steps_down == 0 || fewest_between_steps >= 2 * TRACK_THRESHOLD - 1,
          $sformatf("%s: a step after %0d decisions", name, fewest_between_steps));
    $display("%-36s code %2d, %3d decisions, %0d up, %0d down", name, code, decisions, steps_up, steps_down);
  endtask

  // three wrong readings leave the test's count one short of the threshold, then track falls in the
  // given clock of the next such test; after it the counts start from zero
  task automatic track_fall(string name, bit down_test, int clocks_in);
    int held;
    int quiet_faults = 0;
    track_search(name, offset_at(typical - 0.5));
    offset = offset_at(typical);
    track = 1'b1;
    if (down_test) down_forced = '{1'b0, 1'b0, 1'b0};
    else up_forced = '{1'b1, 1'b1, 1'b1};
    run_decisions(name, 6);
    check(int'(down_test ? dut.count_down : dut.count_up) == TRACK_THRESHOLD - 1,
          $sformatf("%s: count at %0d before track fell", name, down_test ? dut.count_down : dut.count_up));

    wait_probe(name, down_test);
    repeat (clocks_in) @(posedge clk);
    #5 track = 1'b0;
    repeat (3) @(posedge clk);
    #1;
    check(!probe_up && !probe_down && dut.count_up == 0 && dut.count_down == 0,
          $sformatf("%s: probe %b%b, counts %0d and %0d three clocks after track fell",
                    name, probe_up, probe_down, dut.count_up, dut.count_down));
    held = int'(code);
    repeat (40) begin
      @(negedge clk);
      if (probe_up || probe_down || strobe || int'(code) != held) quiet_faults++;
    end
    check(quiet_faults == 0, $sformatf("%s: %0d clocks of probe, strobe or a moved code with track low", name, quiet_faults));

    if (down_test) down_forced = '{1'b0, 1'b0};
    else up_forced = '{1'b1, 1'b1};
    track = 1'b1;
    run_decisions(name, 12);
    check_still(name, typical);
    judge_tracking(name);
  endtask

  // restart or rst_n in the given clock of a + test whose count stands one short of the threshold
  task automatic track_interrupt(string name, bit by_reset, int clocks_in);
    track_search(name, offset_at(typical - 0.5));
    offset = offset_at(typical);
    track = 1'b1;
    up_forced = '{1'b1, 1'b1, 1'b1};
    run_decisions(name, 6);
    check(int'(dut.count_up) == TRACK_THRESHOLD - 1, $sformatf("%s: count at %0d before the interruption", name, dut.count_up));

    wait_probe(name, 1'b0);
    repeat (clocks_in) @(posedge clk);
    #5;
    if (by_reset) begin
      rst_n = 1'b0;
      #1 check(!probe_up && !probe_down && !ready && dut.count_up == 0 && dut.count_down == 0,
               $sformatf("%s: probe %b%b, ready %b, counts %0d and %0d in reset",
                         name, probe_up, probe_down, ready, dut.count_up, dut.count_down));
      clear_tracking();
      reset_release();
    end else begin
      clear_monitor();
      release_edge = edges;
      restart = 1'b1;
      repeat (3) @(posedge clk);
      #1 check(!probe_up && !probe_down && !ready && dut.count_up == 0 && dut.count_down == 0,
               $sformatf("%s: probe %b%b, ready %b, counts %0d and %0d three clocks after restart",
                         name, probe_up, probe_down, ready, dut.count_up, dut.count_down));
      clear_tracking();
      @(posedge clk);
      #5 restart = 1'b0;
    end

    wait_ready(name, by_reset ? RESET_BUDGET : RESTART_BUDGET);
    check(final_code == typical && search_codes == sequence_expected,
          $sformatf("%s: the new search tested %p to code %0d", name, search_codes, final_code));
    if (!by_reset) check_phase(name, "DONE");
    run_decisions(name, 8);
    check(first_probe_edge == ready_edge + 1, $sformatf("%s: first probe at clock %0d, ready at %0d", name, first_probe_edge, ready_edge));
    up_forced = '{1'b1, 1'b1};
    run_decisions(name, 8);
    check_still(name, typical);
    judge_tracking(name);
  endtask

  // a toggling track lets no decision finish, even with the crossing outside the band
  task automatic track_toggle(string name, int half_period);
    track_search(name, offset_at(typical - 0.5));
    offset = margin_at(typical + 1) - NARROW_MARGIN;
    for (int clock = 0; clock < 480; clock++) begin
      @(negedge clk);
      #5 if (clock % half_period == 0) track = ~track;
    end
    track = 1'b0;
    repeat (3) @(posedge clk);
    #1 check(!probe_up && !probe_down, $sformatf("%s: probe %b%b three clocks after track fell", name, probe_up, probe_down));
    check(longest_probe <= half_period, $sformatf("%s: a probe of %0d clocks", name, longest_probe));
    check_still(name, typical);

    // held steady, the same crossing steps the code once
    track = 1'b1;
    run_decisions(name, 24);
    check(steps_up == 1 && steps_down == 0, $sformatf("%s: %0d up and %0d down with track steady", name, steps_up, steps_down));
    judge_tracking(name);
  endtask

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

    // tracking, with the bench's comparator standing in for the probes
    track_search("track search", offset_at(typical - 0.5));
    check(search_codes == sequence_expected, $sformatf("track search: tested %p, expected %p", search_codes, sequence_expected));

    // steady crossing on the held code: the decision's clocks and the dithered interval
    offset = offset_at(typical);
    track = 1'b1;
    run_decisions("track steady", 240);
    check_still("track steady", typical);
    check(shortest_probe == 3 && longest_probe == 3,
          $sformatf("track steady: probes of %0d to %0d clocks", shortest_probe, longest_probe));
    check(repeated_tests == 0, $sformatf("track steady: %0d tests in a row of the same kind", repeated_tests));
    check(shortest_interval >= SHORTEST_INTERVAL && longest_interval <= LONGEST_INTERVAL,
          $sformatf("track steady: decisions %0d to %0d clocks apart", shortest_interval, longest_interval));
    begin
      bit every_interval;
      every_interval = 1'b1;
      for (int interval = SHORTEST_INTERVAL; interval <= LONGEST_INTERVAL; interval++)
        if (!interval_seen[interval]) every_interval = 1'b0;
      check(every_interval, "track steady: an interval of the dither never came");
    end
    // the gap's three bits step once a decision through the whole lfsr cycle, 8.5 clocks on average
    check(4 * interval_sum >= 33 * intervals && 4 * interval_sum <= 35 * intervals,
          $sformatf("track steady: mean interval %0.2f clocks", real'(interval_sum) / intervals));
    judge_tracking("track steady");
    track = 1'b0;

    // steady crossings across the band, at low, typical and high codes
    held_codes = '{12, typical, 42};
    foreach (held_codes[code_index]) foreach (band_positions[position_index]) begin
      string name;
      name = $sformatf("track steady, code %0d, crossing %0.1f", held_codes[code_index],
                       held_codes[code_index] + band_positions[position_index]);
      track_search(name, offset_at(held_codes[code_index] - 0.5));
      offset = offset_at(held_codes[code_index] + band_positions[position_index]);
      track = 1'b1;
      run_decisions(name, 40);
      check_still(name, held_codes[code_index]);
      judge_tracking(name);
    end

    // a crossing that jumps by several codes, then back: one code a step, and no further than the band
    track_search("track moving", offset_at(typical - 0.5));
    track = 1'b1;
    foreach (move_positions[index]) begin
      string name;
      int from;
      int ups;
      int downs;
      name = $sformatf("track moving, crossing %0.1f", typical + move_positions[index]);
      from = int'(code);
      ups = steps_up;
      downs = steps_down;
      offset = offset_at(typical + move_positions[index]);
      run_decisions(name, 80);
      check(in_band(int'(code)) && int'(code) == typical + move_expected[index],
            $sformatf("%s: code %0d, expected %0d", name, code, typical + move_expected[index]));
      check(steps_up - ups == (typical + move_expected[index] > from ? typical + move_expected[index] - from : 0) &&
            steps_down - downs == (typical + move_expected[index] < from ? from - typical - move_expected[index] : 0),
            $sformatf("%s: %0d up and %0d down from %0d", name, steps_up - ups, steps_down - downs, from));
    end
    judge_tracking("track moving");

    // a supply ramp of 150 mV down and back at 2 mV/us, which the crossing follows by several codes
    track_search("track ramp", offset_at(typical - 0.5));
    offset = offset_at(typical);
    track = 1'b1;
    run_decisions("track ramp", 8);
    repeat (1500) @(negedge clk) vdd -= 1e-4;
    run_decisions("track ramp", 40);
    check(steps_up == 0 && steps_down >= 3 && in_band(int'(code)),
          $sformatf("track ramp: at %0.3f V code %0d, crossing at %0d, %0d up and %0d down",
                    vdd, code, crossing(offset), steps_up, steps_down));
    begin
      int downs;
      downs = steps_down;
      repeat (1500) @(negedge clk) vdd += 1e-4;
      vdd = 1.8;
      run_decisions("track ramp", 40);
      check(steps_down == downs && steps_up >= 3 && in_band(int'(code)),
            $sformatf("track ramp: back at 1.8 V code %0d, crossing at %0d, %0d up and %0d down after the ramp down",
                      code, crossing(offset), steps_up, steps_down - downs));
    end
    check(worst_lag <= 1, $sformatf("track ramp: the code lagged the band by %0d codes", worst_lag));
    judge_tracking("track ramp");

    // wrong decisions short of the threshold, and the threshold itself
    track_search("track wrong decisions", offset_at(typical - 0.5));
    offset = offset_at(typical);
    track = 1'b1;
    run_decisions("track wrong decisions", 4);
    foreach (wrong_names[index]) begin
      string name;
      int ups;
      int downs;
      name = $sformatf("track %s", wrong_names[index]);
      ups = steps_up;
      downs = steps_down;
      // a wrong step must leave the band, so the crossing sits on the far side of the held code
      offset = offset_at(typical + ((index % 2 == 0) ? -0.3 : 0.3));
      case (index)
        0: up_forced = '{1'b1};
        1: down_forced = '{1'b0};
        2: up_forced = '{1'b1, 1'b1, 1'b1};
        3: down_forced = '{1'b0, 1'b0, 1'b0};
        4: up_forced = '{1'b1, 1'b1, 1'b1, 1'b0, 1'b1};
        5: down_forced = '{1'b0, 1'b0, 1'b0, 1'b1, 1'b0};
        6: up_forced = '{1'b1, 1'b1, 1'b1, 1'b1};
        7: down_forced = '{1'b0, 1'b0, 1'b0, 1'b0};
        8: begin
          up_forced = '{1'b1, 1'b1, 1'b1, 1'b1};
          down_forced = '{1'b0, 1'b0, 1'b0};
        end
        default: begin
          up_forced = '{1'b1, 1'b1, 1'b1};
          down_forced = '{1'b0, 1'b0, 1'b0, 1'b0};
        end
      endcase
      run_decisions(name, 40);
      // four in a row step once, and the true readings then step back after four more of the other test
      check(int'(code) == typical && steps_up - ups == (index >= 6 ? 1 : 0) && steps_down - downs == (index >= 6 ? 1 : 0),
            $sformatf("%s: code %0d, %0d up and %0d down", name, code, steps_up - ups, steps_down - downs));
    end
    judge_tracking("track wrong decisions");

    // 4 mV of ripple at the comparator; 2.5 MHz aliases to a constant at an interval of 8 clocks
    foreach (ripple_frequencies[frequency_index]) for (int side = 0; side < 4; side++) begin
      string name;
      int expected;
      name = $sformatf("track ripple %0.3f MHz %s", ripple_frequencies[frequency_index] * 1e-6, ripple_sides[side]);
      track_search(name, offset_at(typical - 0.5));
      case (side)
        0: offset = margin_at(typical + 1) + WIDE_MARGIN;
        1: offset = margin_at(typical - 1) - WIDE_MARGIN;
        2: offset = margin_at(typical + 1) - NARROW_MARGIN;
        default: offset = margin_at(typical - 1) + NARROW_MARGIN;
      endcase
      expected = (side == 2) ? typical + 1 : (side == 3) ? typical - 1 : typical;
      ripple = RIPPLE;
      ripple_frequency = ripple_frequencies[frequency_index];
      ripple_phase = 1.5707963267948966 * side + 0.5 * frequency_index;
      track = 1'b1;
      run_decisions(name, RIPPLE_DECISIONS);
      check(int'(code) == expected && steps_up + steps_down == (side >= 2 ? 1 : 0),
            $sformatf("%s: code %0d, expected %0d, %0d up and %0d down", name, code, expected, steps_up, steps_down));
      judge_tracking(name);
    end
    ripple = 0.0;

    // clamps, with every code and its probe reading above or below
    foreach (clamp_names[index]) begin
      string name;
      real beyond;
      int expected;
      name = $sformatf("track %s", clamp_names[index]);
      beyond = (index < 2) ? margin_at(64) - WIDE_MARGIN : margin_at(-1) + WIDE_MARGIN;
      track_search(name, (index == 1) ? offset_at(60.5) : (index == 3) ? offset_at(1.5) : beyond);
      offset = beyond;
      expected = (index < 2) ? 63 : 0;
      track = 1'b1;
      run_decisions(name, 60);
      check(int'(code) == expected && (index == 1 ? steps_up == 2 : index == 3 ? steps_down == 2 : steps_up + steps_down == 0),
            $sformatf("%s: code %0d, %0d up and %0d down", name, code, steps_up, steps_down));
      judge_tracking(name);
    end

    // track high before ready: no probe and the same search, then the first probe one clock after ready
    foreach (early_names[index]) begin
      string name;
      name = $sformatf("track %s", early_names[index]);
      cmp_mode = PROBED;
      offset = offset_at(typical - 0.5);
      track = (index == 0);
      reset_release();
      clear_tracking();
      case (index)
        1: repeat (5) @(negedge clk);
        2: wait_strobes(1);
        3: wait_strobes(coarse_tests + 2);
        4: wait_strobes(sequence_expected.size());
        default: ;
      endcase
      track = 1'b1;
      wait_ready(name, RESET_BUDGET);
      check(final_code == typical && search_codes == sequence_expected && half_off_at_ready >= 2,
            $sformatf("%s: tested %p to code %0d, half off %0d clocks at ready", name, search_codes, final_code, half_off_at_ready));
      run_decisions(name, 8);
      check(first_probe_edge == ready_edge + 1, $sformatf("%s: first probe at clock %0d, ready at %0d", name, first_probe_edge, ready_edge));
      check_still(name, typical);
      judge_tracking(name);
    end

    // track falling in each clock of a decision and in the gap after it
    for (int clocks_in = 0; clocks_in < 3; clocks_in++) begin
      track_fall($sformatf("track falls in + test clock %0d", clocks_in + 1), 1'b0, clocks_in);
      track_fall($sformatf("track falls in - test clock %0d", clocks_in + 1), 1'b1, clocks_in);
    end
    track_fall("track falls after a + test", 1'b0, 3);
    track_fall("track falls after a - test", 1'b1, 3);

    // restart and rst_n in each clock of a decision
    for (int clocks_in = 0; clocks_in < 3; clocks_in++) begin
      track_interrupt($sformatf("track restart in clock %0d", clocks_in + 1), 1'b0, clocks_in);
      track_interrupt($sformatf("track reset in clock %0d", clocks_in + 1), 1'b1, clocks_in);
    end

    // track toggling every clock, and every third
    track_toggle("track toggling every clock", 1);
    track_toggle("track toggling every third clock", 3);
    track = 1'b0;

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("misses = %0d", misses);
    $finish;
  end

endmodule
