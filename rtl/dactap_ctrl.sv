// dactap control logic

module dactap_ctrl (
  input  logic       ck4,
  input  logic       rst_n,
  input  logic       late,
  input  logic       inwin,
  input  logic       ckok,
  input  logic [1:0] addr,
  input  logic       we,
  input  logic [7:0] wdata,
  output logic [7:0] rdata,
  output logic       bias_en,
  output logic       pump_en,
  output logic       park,
  output logic       fast,
  output logic       slow,
  output logic       start,
  output logic [1:0] icp,
  output logic [2:0] band,
  output logic       locked
);

  // sequence lengths in ck4 cycles
  // the park covers the start of the bias and the filtered V-to-I: the element current is within
  // 2% 45.7 ns after enable at ss, and 32 cycles last 53.3 ns at 2.4 GHz (16 lasted 26.7 ns)
  localparam int PARK_CYCLES   = 32;
  localparam int FLUSH_CYCLES  = 3;
  localparam int WAIT_CYCLES   = 5;
  localparam int SETTLE_CYCLES = 8;
  localparam int START_CYCLES  = 16;
  localparam int LOCK_COUNT    = 64;
  localparam int LOSS_COUNT    = 4;
  localparam int START_TIMEOUT = 375;

  // trials per decision
  localparam int TRIALS     = 4;
  localparam int LATE_VOTES = 2;

  // Pump code by band and by the side of park that the search leaves the lock on, from
  // tools/pump_parts.py over the committed parameter sets. The line's slope below park is two
  // to three times that above it, so one code a band cannot hold the bandwidth inside 35 to
  // 70 MHz. A lock lies above park only after the centre move; a later move to another band
  // puts it below park again. Icarus takes no array parameter, so each table is one vector
  // with band 0 in the lowest bits.
  localparam logic [15:0] ICP_BELOW_PARK = {
    2'd0, 2'd1, 2'd1, 2'd1,   // bands 7 to 4
    2'd1, 2'd1, 2'd1, 2'd1    // bands 3 to 0
  };
  localparam logic [15:0] ICP_ABOVE_PARK = {
    2'd2, 2'd2, 2'd2, 2'd2,   // bands 7 to 4
    2'd3, 2'd3, 2'd3, 2'd3    // bands 3 to 0
  };

  // A start between two bands locks below the slow level, where the line is steepest. These
  // starts take the gain per cycle of the earlier band table (0.2 pF with 40, 80 and 120 uA),
  // at the nearest code: with that table's code 0 the old pump's die between bands 1 and 2 at
  // ss locked 6 mV past the slow level, and the one between bands 3 and 4 at ff did not lock
  // within 2000 cycles.
  localparam logic [15:0] ICP_OUTSIDE_GUARD = {
    2'd1, 2'd3, 2'd1, 2'd1,   // bands 7 to 4
    2'd3, 2'd3, 2'd3, 2'd3    // bands 3 to 0
  };

  // preset codes
  localparam logic [2:0] BAND_PRESET = 3'd4;
  localparam logic [1:0] ICP_PRESET  = 2'd2;

  // register addresses
  localparam logic [1:0] ADDR_CTRL   = 2'd0;
  localparam logic [1:0] ADDR_BAND   = 2'd1;
  localparam logic [1:0] ADDR_PUMP   = 2'd2;
  localparam logic [1:0] ADDR_STATUS = 2'd3;

  localparam int TIMER_BITS = $clog2(START_TIMEOUT + 1);
  localparam int COUNT_BITS = $clog2(LOCK_COUNT);

  typedef enum logic [2:0] {
    STATE_IDLE    = 3'd0,
    STATE_PARK    = 3'd1,
    STATE_SEARCH  = 3'd2,
    STATE_CHECK   = 3'd3,
    STATE_START   = 3'd4,
    STATE_TRACK   = 3'd5,
    STATE_LOCKED  = 3'd6,
    STATE_NO_BAND = 3'd7
  } state_t;

  typedef enum logic [1:0] {
    STEP_SETTLE,
    STEP_FLUSH,
    STEP_WAIT
  } step_t;

  typedef enum logic [1:0] {
    CHECK_CENTRE,
    CHECK_SLOW,
    CHECK_FAST
  } check_t;

  // synchronise rst_n
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge ck4 or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // The sequencer reset also asserts from a low ckok, with ck4 stopped, so it
  // clears locked and pump_en at once and holds the state machine in idle
  // until two edges of the returning clock.
  logic       restart_async_n;
  logic [1:0] restart_sync;
  logic       restart_n;

  assign restart_async_n = rst_n & ckok;

  always_ff @(posedge ck4 or negedge restart_async_n)
    if (!restart_async_n) restart_sync <= 2'b00;
    else                  restart_sync <= {restart_sync[0], 1'b1};

  assign restart_n = restart_sync[1];

  // synchronise late and inwin
  logic [1:0] late_sync;
  logic [1:0] inwin_sync;
  logic       late_synced;
  logic       inwin_synced;

  always_ff @(posedge ck4 or negedge reset_n)
    if (!reset_n) begin
      late_sync  <= 2'b00;
      inwin_sync <= 2'b00;
    end else begin
      late_sync  <= {late_sync[0], late};
      inwin_sync <= {inwin_sync[0], inwin};
    end

  assign late_synced  = late_sync[1];
  assign inwin_synced = inwin_sync[1];

  // decode writes
  logic write_ctrl;
  logic write_band;
  logic write_pump;
  logic write_status;

  assign write_ctrl   = we && addr == ADDR_CTRL;
  assign write_band   = we && addr == ADDR_BAND;
  assign write_pump   = we && addr == ADDR_PUMP;
  assign write_status = we && addr == ADDR_STATUS;

  // store the control registers
  logic       enable;
  logic       manual_band;
  logic       auto_restart;
  logic       manual_pump;
  logic [2:0] band_setting;
  logic [1:0] icp_setting;

  always_ff @(posedge ck4 or negedge reset_n)
    if (!reset_n) begin
      enable       <= 1'b1;
      manual_band  <= 1'b0;
      auto_restart <= 1'b1;
      manual_pump  <= 1'b0;
      band_setting <= BAND_PRESET;
      icp_setting  <= ICP_PRESET;
    end else begin
      if (write_ctrl) begin
        enable       <= wdata[0];
        manual_band  <= wdata[1];
        auto_restart <= wdata[2];
        manual_pump  <= wdata[3];
      end
      if (write_band) band_setting <= wdata[2:0];
      if (write_pump) icp_setting  <= wdata[1:0];
    end

  // upper write bits have no register
  logic unused_wdata;
  assign unused_wdata = &{1'b0, wdata[7:4]};

  assign bias_en = enable;

  // sequencer state
  state_t                  state;
  step_t                   step;
  check_t                  check;
  logic [TIMER_BITS-1:0]   timer;
  logic [1:0]              trial;
  logic [2:0]              votes;
  logic [1:0]              search_bit;
  logic [2:0]              kept_band;
  logic                    moved_up;
  logic                    moved_down;
  logic                    above_park;
  logic [COUNT_BITS-1:0]   count;
  logic                    no_band;
  logic                    outside_guard;

  state_t                  state_next;
  step_t                   step_next;
  check_t                  check_next;
  logic [TIMER_BITS-1:0]   timer_next;
  logic [1:0]              trial_next;
  logic [2:0]              votes_next;
  logic [1:0]              search_bit_next;
  logic [2:0]              kept_band_next;
  logic                    moved_up_next;
  logic                    moved_down_next;
  logic                    above_park_next;
  logic [COUNT_BITS-1:0]   count_next;
  logic                    no_band_next;
  logic                    outside_guard_next;
  logic                    loss_event;

  // count votes of the trial that ends
  logic       trial_end;
  logic       decision_end;
  logic [2:0] votes_total;
  logic       decision_late;

  assign trial_end     = step == STEP_WAIT && timer == TIMER_BITS'(WAIT_CYCLES - 1);
  assign decision_end  = trial_end && trial == 2'(TRIALS - 1);
  assign votes_total   = votes + {2'b00, late_synced};
  assign decision_late = votes_total >= 3'(LATE_VOTES);

  // restart on a code write once the loop runs
  logic restart_write;

  assign restart_write = (write_band || write_pump)
                      && (state == STATE_START || state == STATE_TRACK || state == STATE_LOCKED);

  // compute the next state
  always_comb begin
    logic begin_decision;
    logic settle_first;
    logic enter_park;
    logic enter_start;

    state_next         = state;
    step_next          = step;
    check_next         = check;
    timer_next         = timer;
    trial_next         = trial;
    votes_next         = votes;
    search_bit_next    = search_bit;
    kept_band_next     = kept_band;
    moved_up_next      = moved_up;
    moved_down_next    = moved_down;
    above_park_next    = above_park;
    count_next         = count;
    no_band_next       = no_band;
    outside_guard_next = outside_guard;
    loss_event         = 1'b0;
    begin_decision     = 1'b0;
    settle_first       = 1'b0;
    enter_park         = 1'b0;
    enter_start        = 1'b0;

    case (state)
      STATE_IDLE:
        enter_park = 1'b1;

      STATE_PARK:
        if (timer == TIMER_BITS'(PARK_CYCLES - 1)) begin
          if (manual_band) begin
            kept_band_next = band_setting;
            enter_start    = 1'b1;
          end else begin
            state_next      = STATE_SEARCH;
            kept_band_next  = 3'd0;
            search_bit_next = 2'd2;
            begin_decision  = 1'b1;
          end
        end else begin
          timer_next = timer + 1'b1;
        end

      STATE_SEARCH, STATE_CHECK: begin
        // run the trial steps
        case (step)
          STEP_SETTLE:
            if (timer == TIMER_BITS'(SETTLE_CYCLES - 1)) begin
              step_next  = STEP_FLUSH;
              timer_next = '0;
            end else begin
              timer_next = timer + 1'b1;
            end
          STEP_FLUSH:
            if (timer == TIMER_BITS'(FLUSH_CYCLES - 1)) begin
              step_next  = STEP_WAIT;
              timer_next = '0;
            end else begin
              timer_next = timer + 1'b1;
            end
          default:
            if (trial_end) begin
              step_next  = STEP_FLUSH;
              timer_next = '0;
              trial_next = trial + 1'b1;
              votes_next = votes_total;
            end else begin
              timer_next = timer + 1'b1;
            end
        endcase

        // act on a decision, a tie reads late
        if (decision_end && state == STATE_SEARCH) begin
          if (!decision_late) kept_band_next = kept_band | (3'b001 << search_bit);
          begin_decision = 1'b1;
          if (search_bit == 2'd0) begin
            state_next   = STATE_CHECK;
            check_next   = CHECK_CENTRE;
            settle_first = 1'b1;
            if (kept_band_next == 3'd7) check_next = CHECK_SLOW;
          end else begin
            search_bit_next = search_bit - 1'b1;
          end
        end

        if (decision_end && state == STATE_CHECK) begin
          case (check)
            CHECK_CENTRE: begin
              if (!decision_late) begin
                kept_band_next  = kept_band + 1'b1;
                above_park_next = 1'b1;
              end
              check_next     = CHECK_SLOW;
              begin_decision = 1'b1;
              settle_first   = 1'b1;
            end
            CHECK_SLOW:
              if (decision_late) begin
                check_next     = CHECK_FAST;
                begin_decision = 1'b1;
                settle_first   = 1'b1;
              end else if (moved_down) begin
                // The band above was late at its fast level, so the die lies between
                // the two bands. Start in this band, which locks below its slow level.
                enter_start        = 1'b1;
                outside_guard_next = 1'b1;
              end else if (kept_band == 3'd7) begin
                state_next = STATE_NO_BAND;
              end else begin
                // move up, the slow pull stays on with no settle
                kept_band_next  = kept_band + 1'b1;
                moved_up_next   = 1'b1;
                above_park_next = 1'b0;
                begin_decision  = 1'b1;
              end
            default:
              if (!decision_late) begin
                enter_start = 1'b1;
              end else if (kept_band == 3'd0) begin
                state_next = STATE_NO_BAND;
              end else if (moved_up) begin
                // The band below was early at its slow level, so the die lies between
                // the two bands. Start in the band below.
                kept_band_next     = kept_band - 1'b1;
                enter_start        = 1'b1;
                outside_guard_next = 1'b1;
              end else begin
                kept_band_next  = kept_band - 1'b1;
                moved_down_next = 1'b1;
                above_park_next = 1'b0;
                check_next      = CHECK_SLOW;
                begin_decision  = 1'b1;
                settle_first    = 1'b1;
              end
          endcase
        end
      end

      STATE_START:
        if (timer == TIMER_BITS'(START_CYCLES - 1)) begin
          state_next = STATE_TRACK;
          timer_next = '0;
          count_next = '0;
        end else begin
          timer_next = timer + 1'b1;
        end

      STATE_TRACK: begin
        // The timer stops at START_TIMEOUT, so the time-out fires once a start.
        if (timer != TIMER_BITS'(START_TIMEOUT)) timer_next = timer + 1'b1;
        count_next = inwin_synced ? count + 1'b1 : '0;
        if (inwin_synced && count == COUNT_BITS'(LOCK_COUNT - 1)) begin
          state_next = STATE_LOCKED;
          count_next = '0;
        end else if (timer == TIMER_BITS'(START_TIMEOUT - 1)) begin
          // A start between two bands that times out has no band, not a loss of lock.
          if (outside_guard) begin
            state_next = STATE_NO_BAND;
          end else begin
            loss_event = 1'b1;
            enter_park = auto_restart;
          end
        end
      end

      STATE_LOCKED: begin
        count_next = inwin_synced ? '0 : count + 1'b1;
        if (!inwin_synced && count == COUNT_BITS'(LOSS_COUNT - 1)) begin
          loss_event = 1'b1;
          count_next = '0;
          if (auto_restart) begin
            enter_park = 1'b1;
          end else begin
            state_next = STATE_TRACK;
            timer_next = TIMER_BITS'(START_TIMEOUT);
          end
        end
      end

      default: ;
    endcase

    if (state_next == STATE_NO_BAND) no_band_next = 1'b1;

    if (begin_decision) begin
      step_next  = STEP_FLUSH;
      timer_next = '0;
      if (settle_first) step_next = STEP_SETTLE;
      trial_next = 2'd0;
      votes_next = 3'd0;
    end

    if (enter_start) begin
      state_next = STATE_START;
      timer_next = '0;
    end

    if (enter_park || restart_write) begin
      state_next         = STATE_PARK;
      timer_next         = '0;
      moved_up_next      = 1'b0;
      moved_down_next    = 1'b0;
      above_park_next    = 1'b0;
      no_band_next       = 1'b0;
      outside_guard_next = 1'b0;
    end

    if (!enable) begin
      state_next = STATE_IDLE;
      timer_next = '0;
    end
  end

  // Every output is a flip-flop loaded from the next state, so start and the
  // pulls cannot glitch and never overlap between edges.
  logic       park_next;
  logic       fast_next;
  logic       slow_next;
  logic       start_next;
  logic       pump_en_next;
  logic [2:0] band_next;
  logic [1:0] icp_next;

  always_comb begin
    park_next    = 1'b0;
    fast_next    = 1'b0;
    slow_next    = 1'b0;
    start_next   = 1'b0;
    pump_en_next = 1'b0;
    band_next    = band;
    icp_next     = icp;

    case (state_next)
      STATE_PARK, STATE_NO_BAND:
        park_next = 1'b1;
      STATE_SEARCH: begin
        park_next  = 1'b1;
        start_next = step_next == STEP_WAIT;
        band_next  = kept_band_next | (3'b001 << search_bit_next);
      end
      STATE_CHECK: begin
        slow_next  = check_next == CHECK_SLOW;
        fast_next  = check_next != CHECK_SLOW;
        start_next = step_next == STEP_WAIT;
        band_next  = check_next == CHECK_CENTRE ? kept_band_next + 1'b1 : kept_band_next;
      end
      STATE_START: begin
        fast_next = 1'b1;
        band_next = kept_band_next;
      end
      STATE_TRACK, STATE_LOCKED: begin
        pump_en_next = 1'b1;
        start_next   = 1'b1;
        band_next    = kept_band_next;
      end
      default: ;
    endcase

    // latch the pump code on entry to start
    if (state_next == STATE_START && state != STATE_START)
      icp_next = manual_pump ? icp_setting
               : outside_guard_next ? ICP_OUTSIDE_GUARD[{band_next, 1'b0} +: 2]
               : above_park_next ? ICP_ABOVE_PARK[{band_next, 1'b0} +: 2]
               : ICP_BELOW_PARK[{band_next, 1'b0} +: 2];
  end

  // register the sequencer
  always_ff @(posedge ck4 or negedge restart_n)
    if (!restart_n) begin
      state         <= STATE_IDLE;
      step          <= STEP_FLUSH;
      check         <= CHECK_CENTRE;
      timer         <= '0;
      trial         <= 2'd0;
      votes         <= 3'd0;
      search_bit    <= 2'd2;
      kept_band     <= 3'd0;
      moved_up      <= 1'b0;
      moved_down    <= 1'b0;
      above_park    <= 1'b0;
      count         <= '0;
      no_band       <= 1'b0;
      outside_guard <= 1'b0;
      park          <= 1'b0;
      fast          <= 1'b0;
      slow          <= 1'b0;
      start         <= 1'b0;
      pump_en       <= 1'b0;
      locked        <= 1'b0;
    end else begin
      state         <= state_next;
      step          <= step_next;
      check         <= check_next;
      timer         <= timer_next;
      trial         <= trial_next;
      votes         <= votes_next;
      search_bit    <= search_bit_next;
      kept_band     <= kept_band_next;
      moved_up      <= moved_up_next;
      moved_down    <= moved_down_next;
      above_park    <= above_park_next;
      count         <= count_next;
      no_band       <= no_band_next;
      outside_guard <= outside_guard_next;
      park          <= park_next;
      fast          <= fast_next;
      slow          <= slow_next;
      start         <= start_next;
      pump_en       <= pump_en_next;
      locked        <= state_next == STATE_LOCKED;
    end

  // Band and pump codes keep their values through a clock loss, so they are
  // reset by rst_n alone.
  always_ff @(posedge ck4 or negedge reset_n)
    if (!reset_n) begin
      band <= BAND_PRESET;
      icp  <= ICP_PRESET;
    end else begin
      band <= band_next;
      icp  <= icp_next;
    end

  // hold loss of lock
  logic lock_lost;

  always_ff @(posedge ck4 or negedge reset_n)
    if (!reset_n)                       lock_lost <= 1'b0;
    else if (loss_event)                lock_lost <= 1'b1;
    else if (write_status && wdata[1])  lock_lost <= 1'b0;

  // Clock loss comes with ck4 stopped, so a low ckok sets the bit directly.
  // The set is released unsynchronised, which is safe because the bit then
  // holds its value. The kit's flip-flops have no asynchronous load and
  // read_slang takes no flip-flop with both a set and a reset, so the bit is
  // cleared on the ck4 edges that release reset_n (reset_n stays low for two
  // of them) and reads 0 while reset_n is low.
  logic clock_lost_flag;
  logic clock_lost_set_n;
  logic clock_lost;

  assign clock_lost_set_n = ckok | ~reset_n;

  // reset_n also clears this bit on clock edges, which Verilator flags as a net used both ways
  /* verilator lint_off SYNCASYNCNET */
  always_ff @(posedge ck4 or negedge clock_lost_set_n)
    if (!clock_lost_set_n)              clock_lost_flag <= 1'b1;
    else if (!reset_n)                  clock_lost_flag <= 1'b0;
    else if (write_status && wdata[2])  clock_lost_flag <= 1'b0;
  /* verilator lint_on SYNCASYNCNET */

  assign clock_lost = clock_lost_flag & reset_n;

  // read the registers
  always_comb
    case (addr)
      ADDR_CTRL:   rdata = {4'b0000, manual_pump, auto_restart, manual_band, enable};
      ADDR_BAND:   rdata = {5'b00000, band};
      ADDR_PUMP:   rdata = {6'b000000, icp};
      default:     rdata = {state, outside_guard, no_band, clock_lost, lock_lost, locked};
    endcase

endmodule
