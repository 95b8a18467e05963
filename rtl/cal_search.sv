module cal_search #(
  parameter int SETTLE_CYCLES = 20,
  parameter int FINE_STEPS = 8,
  parameter int TRACK_GAP = 2,
  parameter int TRACK_THRESHOLD = 4
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       restart,
  input  logic       track,
  input  logic       cmp,
  output logic       strobe,
  output logic       half,
  output logic       probe_up,
  output logic       probe_down,
  output logic [5:0] code,
  output logic       ready
);

  typedef enum logic [2:0] {
    SETTLE,
    COARSE,
    RETEST,
    FINE_UP,
    FINE_DOWN,
    DONE
  } state_t;

  localparam logic [5:0] FIRST_COARSE = 6'd8;
  localparam logic [5:0] LAST_COARSE = 6'd56;
  localparam logic [5:0] TOP_CODE = 6'd63;

  // reset synchronizer, asynchronous assert
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // restart synchronizer and rising edge
  logic [2:0] restart_sync;
  logic       restart_rise;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) restart_sync <= 3'b000;
    else restart_sync <= {restart_sync[1:0], restart};

  assign restart_rise = restart_sync[1] & ~restart_sync[2];

  // track synchronizer
  logic [1:0] track_sync;
  logic       track_on;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) track_sync <= 2'b00;
    else track_sync <= {track_sync[0], track};

  assign track_on = track_sync[1];

  // jitter of the decision interval, so that no ripple frequency aliases to a constant; it steps
  // once a decision, so every gap comes equally often and the logic is static with track low
  logic [7:0] lfsr;
  logic       decision_end;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) lfsr <= 8'h01;
    else if (decision_end) lfsr <= {lfsr[6:0], lfsr[7] ^ lfsr[5] ^ lfsr[4] ^ lfsr[3]};

  state_t     state;
  logic [4:0] settle_count;
  logic [1:0] phase;
  logic [3:0] steps;
  logic [1:0] quiet_count;
  logic       above;
  logic       decide;

  // background decisions
  logic       testing;
  logic       test_down;
  logic [1:0] test_phase;
  logic [3:0] gap_count;
  logic [2:0] count_up;
  logic [2:0] count_down;

  assign decision_end = (state == DONE) && ready && track_on && testing && (test_phase == 2'd2);

  // cmp high means the replica output is above the tap, so more current is needed
  assign above = cmp;
  assign decide = (phase == 2'd2);

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state <= SETTLE;
      settle_count <= '0;
      phase <= '0;
      steps <= '0;
      quiet_count <= '0;
      code <= FIRST_COARSE;
      half <= 1'b1;
      strobe <= 1'b0;
      ready <= 1'b0;
      probe_up <= 1'b0;
      probe_down <= 1'b0;
      testing <= 1'b0;
      test_down <= 1'b0;
      test_phase <= '0;
      gap_count <= '0;
      count_up <= '0;
      count_down <= '0;
    end else if (restart_rise) begin
      // phase and steps are set again on the way into each phase
      state <= SETTLE;
      settle_count <= '0;
      quiet_count <= '0;
      code <= FIRST_COARSE;
      half <= 1'b1;
      ready <= 1'b0;
      strobe <= 1'b0;
      probe_up <= 1'b0;
      probe_down <= 1'b0;
      testing <= 1'b0;
      test_phase <= '0;
      gap_count <= '0;
      count_up <= '0;
      count_down <= '0;
    end else begin
      strobe <= 1'b0;

      case (state)
        SETTLE: begin
          if (settle_count == 5'(SETTLE_CYCLES - 1)) begin
            state <= COARSE;
            phase <= '0;
          end else begin
            settle_count <= settle_count + 5'd1;
          end
        end

        COARSE, RETEST, FINE_UP, FINE_DOWN: begin
          // two clocks settle, the third strobes, the decision is read at its end
          phase <= decide ? 2'd0 : phase + 2'd1;
          strobe <= (phase == 2'd1);

          if (decide) begin
            case (state)
              COARSE: begin
                if (!above) begin
                  code <= code - 6'd8;
                  state <= RETEST;
                end else if (code == LAST_COARSE) begin
                  state <= RETEST;
                end else begin
                  code <= code + 6'd8;
                end
              end

              RETEST: begin
                steps <= 4'd1;
                if (above) begin
                  code <= code + 6'd1;
                  state <= FINE_UP;
                end else if (code == 6'd0) begin
                  state <= DONE;
                end else begin
                  code <= code - 6'd1;
                  state <= FINE_DOWN;
                end
              end

              FINE_UP: begin
                // the first code that reads below is the nearest one above the crossing
                if (!above || code == TOP_CODE) begin
                  state <= DONE;
                end else begin
                  code <= code + 6'd1;
                  if (steps == 4'(FINE_STEPS)) state <= DONE;
                  steps <= steps + 4'd1;
                end
              end

              FINE_DOWN: begin
                if (above) begin
                  code <= code + 6'd1;
                  state <= DONE;
                end else if (code == 6'd0 || steps == 4'(FINE_STEPS)) begin
                  state <= DONE;
                end else begin
                  code <= code - 6'd1;
                  steps <= steps + 4'd1;
                end
              end

              default: ;
            endcase
          end
        end

        // the outputs move when the half cell turns off, so ready waits two clocks for them
        DONE: begin
          half <= 1'b0;
          if (quiet_count == 2'd2) ready <= 1'b1;
          else quiet_count <= quiet_count + 2'd1;

          if (!ready || !track_on) begin
            probe_up <= 1'b0;
            probe_down <= 1'b0;
            testing <= 1'b0;
            test_phase <= '0;
            gap_count <= '0;
            count_up <= '0;
            count_down <= '0;
          end else if (!testing) begin
            if (gap_count == 4'd0) begin
              testing <= 1'b1;
              probe_up <= !test_down;
              probe_down <= test_down;
            end else begin
              gap_count <= gap_count - 4'd1;
            end
          end else begin
            // the probe settles two clocks, the third strobes, as in the search
            test_phase <= test_phase + 2'd1;
            strobe <= (test_phase == 2'd1);

            if (test_phase == 2'd2) begin
              testing <= 1'b0;
              test_phase <= '0;
              test_down <= !test_down;
              probe_up <= 1'b0;
              probe_down <= 1'b0;
              // the next test starts on the clock after the count reaches zero, hence the one less
              gap_count <= 4'(TRACK_GAP - 1) + {1'b0, lfsr[2:0]};

              // each test's count rises when it reads past its neighbour and falls, not below
              // zero, when it does not; the code steps only at the threshold
              if (!test_down) begin
                if (!above) begin
                  if (count_up != 3'd0) count_up <= count_up - 3'd1;
                end else if (count_up == 3'(TRACK_THRESHOLD - 1)) begin
                  if (code != TOP_CODE) code <= code + 6'd1;
                  count_up <= '0;
                  count_down <= '0;
                end else begin
                  count_up <= count_up + 3'd1;
                end
              end else begin
                if (above) begin
                  if (count_down != 3'd0) count_down <= count_down - 3'd1;
                end else if (count_down == 3'(TRACK_THRESHOLD - 1)) begin
                  if (code != 6'd0) code <= code - 6'd1;
                  count_up <= '0;
                  count_down <= '0;
                end else begin
                  count_down <= count_down + 3'd1;
                end
              end
            end
          end
        end

        default: state <= SETTLE;
      endcase
    end
  end

endmodule
