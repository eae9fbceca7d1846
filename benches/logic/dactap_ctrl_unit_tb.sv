// dactap control unit testbench

`timescale 1ns / 1ps

module dactap_ctrl_unit_tb;

  localparam real HALF_PERIOD = 0.8335;

  `include "dactap_registers.svh"

  // drift triggers
  localparam int DRIFT_NONE      = 0;
  localparam int DRIFT_SLOW_ON   = 1;
  localparam int DRIFT_SLOW_OFF  = 2;

  logic       ck4 = 1'b0;
  logic       clock_on = 1'b1;
  logic       rst_n = 1'b0;
  logic       late = 1'b0;
  logic       inwin;
  logic       ckok = 1'b1;
  logic [1:0] addr = ADDR_STATUS;
  logic       we = 1'b0;
  logic [7:0] wdata = 8'h00;
  logic [7:0] rdata;
  logic       bias_en;
  logic       pump_en;
  logic       park;
  logic       fast;
  logic       slow;
  logic       start;
  logic [1:0] icp;
  logic [2:0] band;
  logic       locked;

  dactap_ctrl dut (.*);

  // run ck4 while clock_on
  always begin
    #(HALF_PERIOD);
    if (clock_on) ck4 = ~ck4;
  end

  // line stand-in
  real period_ps;
  real park_ps [0:7];
  real fast_factor;
  real slow_factor;
  real drift_ps;
  real drift_step_ps;
  int  drift_trigger;

  function automatic real line_delay(input logic [2:0] code, input logic fast_on, input logic slow_on);
    real delay;
    delay = park_ps[code];
    if (fast_on) delay = delay * fast_factor;
    if (slow_on) delay = delay * slow_factor;
    return delay + drift_ps;
  endfunction

  // Trials of one band at park can read a fixed pattern instead, as a noisy
  // comparison would, to test the vote.
  int         noisy_band;
  logic [3:0] noisy_pattern;
  int         noisy_trial;

  // compare the released edge with the reference
  always @(posedge start)
    if (band == noisy_band && park) begin
      late <= #0.2 noisy_pattern[noisy_trial % 4];
      noisy_trial++;
    end else begin
      late <= #0.2 line_delay(band, fast, slow) > period_ps;
    end

  // shift the line once during the edge checks
  always @(posedge slow)
    if (drift_trigger == DRIFT_SLOW_ON) begin
      drift_ps      = drift_step_ps;
      drift_trigger = DRIFT_NONE;
    end

  always @(negedge slow)
    if (drift_trigger == DRIFT_SLOW_OFF) begin
      drift_ps      = drift_step_ps;
      drift_trigger = DRIFT_NONE;
    end

  // lock detector stand-in
  logic window_ok = 1'b0;

  assign inwin = window_ok & pump_en;

  // log each decision as band and pull
  string trail;
  string last_trial;
  string trial_code;

  always @(posedge start) begin
    #0.01;
    if (!pump_en) begin
      trial_code = $sformatf("%0d%s", band, fast ? "f" : slow ? "s" : park ? "p" : "-");
      if (trial_code != last_trial) begin
        if (trail == "") trail = trial_code;
        else trail = {trail, " ", trial_code};
      end
      last_trial = trial_code;
    end
  end

  // check outputs only once reset is released
  bit watch = 1'b0;

  // log start widths in cycles from the first trial to the release
  string widths;
  int    run_length;
  logic  last_start;
  bit    recording;

  always @(negedge ck4)
    if (recording) begin
      if (start !== last_start) begin
        widths     = {widths, $sformatf("%s%0d ", last_start ? "h" : "l", run_length)};
        run_length = 0;
      end
      run_length++;
      last_start = start;
      if (pump_en) recording = 1'b0;
    end else if (watch && start && !pump_en && widths == "") begin
      recording  = 1'b1;
      run_length = 1;
      last_start = 1'b1;
    end

  // build the widths of six decisions with the given gaps after each
  function automatic string decision_widths(input int gap0, input int gap1, input int gap2,
                                            input int gap3, input int gap4, input int gap5);
    int    gaps [0:5];
    string text;
    gaps = '{gap0, gap1, gap2, gap3, gap4, gap5};
    text = "";
    for (int decision = 0; decision < 6; decision++)
      for (int trial = 0; trial < 4; trial++)
        text = {text, $sformatf("h5 l%0d ", trial < 3 ? 3 : gaps[decision])};
    return text;
  endfunction

  // watch the pulls, the pump and lock
  int  hazards = 0;
  int  no_band_locks = 0;

  always @(negedge ck4 or park or fast or slow or pump_en or locked) begin
    #0.01;
    if (watch) begin
      if (int'(park) + int'(fast) + int'(slow) > 1) hazards++;
      if (pump_en && (park || fast || slow)) hazards++;
      if (locked && rdata[7:5] == NO_BAND && addr == ADDR_STATUS) no_band_locks++;
      if ((^{bias_en, pump_en, park, fast, slow, start, icp, band, locked}) === 1'bx) hazards++;
    end
  end

  // case bookkeeping
  int    failures = 0;
  int    case_failures;
  int    case_hazards;
  string notes;

  task automatic begin_case();
    case_failures = 0;
    case_hazards  = hazards;
    notes         = "";
    trail         = "";
    last_trial    = "";
  endtask

  task automatic expect_true(input bit condition, input string what);
    if (!condition) begin
      case_failures++;
      failures++;
      notes = {notes, " [", what, "]"};
    end
  endtask

  task automatic end_case(input string name, input string summary);
    expect_true(hazards == case_hazards, "pull, pump or unknown hazard");
    expect_true(no_band_locks == 0, "locked in no band");
    $display("%-18s %s  %s%s", name, case_failures == 0 ? "pass" : "FAIL", summary, notes);
  endtask

  // register access
  localparam real REGISTER_SETTLE = 0.05;
  `include "dactap_register_tasks.svh"

  function automatic logic [2:0] state_now();
    return rdata[7:5];
  endfunction

  // wait for a state, -1 on time-out
  task automatic wait_state(input logic [2:0] code, input int limit, output int cycles);
    cycles = 0;
    while (state_now() !== code && cycles < limit) begin
      @(negedge ck4);
      cycles++;
    end
    if (state_now() !== code) cycles = -1;
  endtask

  // count cycles until locked changes to a level, -1 on time-out
  task automatic wait_locked(input logic level, input int limit, output int cycles);
    cycles = 0;
    while (locked !== level && cycles < limit) begin
      @(negedge ck4);
      cycles++;
    end
    if (locked !== level) cycles = -1;
  endtask

  // set the line and reset the logic
  task automatic setup(input real period, input real fast_scale, input real slow_scale,
                       input int trigger, input real step);
    rst_n = 1'b0;
    watch = 1'b0;
    for (int code = 0; code < 8; code++) park_ps[code] = 100.0 + 25.0 * code;
    period_ps     = period;
    fast_factor   = fast_scale;
    slow_factor   = slow_scale;
    drift_ps      = 0.0;
    drift_trigger = trigger;
    drift_step_ps = step;
    noisy_band    = -1;
    noisy_trial   = 0;
    window_ok     = 1'b0;
    ckok          = 1'b1;
    clock_on      = 1'b1;
    we            = 1'b0;
    addr          = ADDR_STATUS;
    repeat (3) @(negedge ck4);
    trail      = "";
    last_trial = "";
    widths     = "";
    recording  = 1'b0;
    rst_n      = 1'b1;
    watch      = 1'b1;
  endtask

  // pump code of the logic's tables for a band, a side of park and the guard
  function automatic logic [1:0] table_code(input logic [2:0] code, input bit above,
                                            input bit outside);
    if (outside) return dut.ICP_OUTSIDE_GUARD[{code, 1'b0} +: 2];
    return above ? dut.ICP_ABOVE_PARK[{code, 1'b0} +: 2] : dut.ICP_BELOW_PARK[{code, 1'b0} +: 2];
  endfunction

  // run a search to start or to no band
  task automatic search_case(input string name, input real period, input real fast_scale,
                             input real slow_scale, input int trigger, input real step,
                             input int expect_band, input string expect_trail,
                             input int noisy = -1, input logic [3:0] pattern = 4'b0000,
                             input string expect_widths = "", input bit expect_guard = 1'b0,
                             input bit expect_above = 1'b0);
    int         cycles;
    logic [7:0] status;
    begin_case();
    setup(period, fast_scale, slow_scale, trigger, step);
    noisy_band    = noisy;
    noisy_pattern = pattern;
    wait_state(PARK, 10, cycles);
    wait_state(SEARCH, 100, cycles);
    expect_true(cycles == 32, $sformatf("park for %0d cycles", cycles));
    if (expect_band >= 0) begin
      wait_state(START, 2000, cycles);
      expect_true(cycles > 0, "start not reached");
      expect_true(fast && !start && !pump_en, "start flushes with fast");
      wait_state(TRACK, 100, cycles);
      expect_true(cycles == 16, $sformatf("start for %0d cycles", cycles));
      if (expect_widths != "")
        expect_true(widths == expect_widths, {"start widths ", widths});
      expect_true(band == expect_band[2:0], $sformatf("band %0d", band));
      expect_true(icp == table_code(band, expect_above, expect_guard),
                  $sformatf("icp %0d, %s park", icp, expect_above ? "above" : "below"));
      read_register(ADDR_STATUS, status);
      expect_true(status[GUARD_BIT] == expect_guard && !status[NO_BAND_BIT],
                  $sformatf("outside guard %b, no band %b", status[GUARD_BIT],
                            status[NO_BAND_BIT]));
    end else begin
      wait_state(NO_BAND, 2000, cycles);
      expect_true(cycles > 0, "no band not reached");
      repeat (20) @(negedge ck4);
      read_register(ADDR_STATUS, status);
      expect_true(status[7:5] == NO_BAND && status[NO_BAND_BIT] && !status[GUARD_BIT]
                  && !status[LOCKED_BIT],
                  $sformatf("status %b", status));
      expect_true(park && !fast && !slow && !pump_en && !start && !locked, "no band outputs");
    end
    expect_true(trail == expect_trail, $sformatf("expected %s", expect_trail));
    end_case(name, $sformatf("band %0d, trials %s", band, trail));
  endtask

  // start a line in band 3 and wait for the release
  task automatic start_band3(output int cycles);
    setup(178.0, 0.9, 1.15, DRIFT_NONE, 0.0);
    wait_state(TRACK, 2000, cycles);
  endtask

  // lock from the release
  task automatic lock_now(output int cycles);
    window_ok = 1'b1;
    wait_locked(1'b1, 200, cycles);
  endtask

  initial begin
    int         cycles;
    logic [7:0] value;

    // searches and edge checks
    search_case("search_middle", 178.0, 0.9, 1.15, DRIFT_NONE, 0.0, 3, "4p 2p 3p 4f 3s 3f",
                -1, 4'b0000, decision_widths(3, 3, 11, 11, 11, 16));
    // The centre move leaves the lock above park, where the line is flatter, so band 4 takes
    // its code from the upper table. A move after it (fast_check_down, tie_reads_late) puts
    // the lock below park again.
    search_case("centring_move", 195.0, 0.9, 1.15, DRIFT_NONE, 0.0, 4, "4p 2p 3p 4f 4s 4f",
                -1, 4'b0000, "", 1'b0, 1'b1);
    search_case("slow_check_up", 178.0, 0.9, 1.15, DRIFT_SLOW_ON, -30.0, 4,
                "4p 2p 3p 4f 3s 4s 4f");
    search_case("fast_check_down", 195.0, 0.9, 1.15, DRIFT_SLOW_OFF, 30.0, 3,
                "4p 2p 3p 4f 4s 4f 3s 3f");
    search_case("tie_reads_late", 178.0, 0.9, 1.15, DRIFT_NONE, 0.0, 3,
                "4p 2p 1p 2f 2s 3s 3f", 2, 4'b0101);
    search_case("one_late_early", 178.0, 0.9, 1.15, DRIFT_NONE, 0.0, 3,
                "4p 6p 5p 5f 4s 4f 3s 3f", 4, 4'b0001);
    search_case("no_band_top", 400.0, 0.9, 1.15, DRIFT_NONE, 0.0, -1, "4p 6p 7p 7s");
    search_case("no_band_bottom", 80.0, 0.9, 1.15, DRIFT_NONE, 0.0, -1, "4p 2p 1p 1f 0s 0f");

    // A die between two bands starts in the lower one with outside guard set, reached
    // after a move up (band 4 late at its fast level) or after a move down (band 3 early
    // at its slow level).
    search_case("between_after_up", 190.0, 0.99, 1.01, DRIFT_NONE, 0.0, 3,
                "4p 2p 3p 4f 3s 4s 4f", -1, 4'b0000, "", 1'b1);

    // lock in the lower band and keep the bit until a new search
    begin_case();
    lock_now(cycles);
    expect_true(cycles > 0 && band == 3'd3, "locked in band 3");
    read_register(ADDR_STATUS, value);
    expect_true(value[7:5] == LOCKED && value[LOCKED_BIT] && value[GUARD_BIT]
                && !value[NO_BAND_BIT], $sformatf("status %b when locked", value));
    write_register(ADDR_CTRL, 8'h04);
    write_register(ADDR_CTRL, 8'h05);
    wait_state(PARK, 4, cycles);
    read_register(ADDR_STATUS, value);
    expect_true(cycles >= 0 && !value[GUARD_BIT], $sformatf("status %b at park", value));
    wait_state(SEARCH, 40, cycles);
    read_register(ADDR_STATUS, value);
    expect_true(cycles >= 0 && !value[GUARD_BIT], $sformatf("status %b in the search", value));
    end_case("between_locks", $sformatf("status %b in the new search", value));

    search_case("between_after_down", 195.0, 0.9, 1.02, DRIFT_SLOW_OFF, 15.75, 3,
                "4p 2p 3p 4f 4s 4f 3s", -1, 4'b0000, "", 1'b1);

    // time out the start between bands into no band, with no lock and no loss of lock
    begin_case();
    wait_state(NO_BAND, 1000, cycles);
    expect_true(cycles == 375, "375 cycles from release");
    read_register(ADDR_STATUS, value);
    expect_true(value[NO_BAND_BIT] && value[GUARD_BIT] && !value[LOSS_BIT] && !value[LOCKED_BIT],
                $sformatf("status %b after the time-out", value));
    repeat (400) @(negedge ck4);
    expect_true(state_now() == NO_BAND && !locked, "no band held");
    expect_true(park && !fast && !slow && !pump_en && !start, "no band outputs");
    end_case("between_timeout", $sformatf("no band %0d cycles after release", cycles));

    // the same time-out with auto restart off
    search_case("between_repeat", 190.0, 0.99, 1.01, DRIFT_NONE, 0.0, 3,
                "4p 2p 3p 4f 3s 4s 4f", -1, 4'b0000, "", 1'b1);
    begin_case();
    write_register(ADDR_CTRL, 8'h01);
    wait_state(NO_BAND, 1000, cycles);
    read_register(ADDR_STATUS, value);
    expect_true(cycles > 0 && value[NO_BAND_BIT] && value[GUARD_BIT] && !value[LOSS_BIT],
                $sformatf("status %b after the time-out", value));
    end_case("between_no_restart", $sformatf("no band %0d cycles later", cycles));

    // leave no band through enable
    begin_case();
    write_register(ADDR_CTRL, 8'h04);
    repeat (2) @(negedge ck4);
    expect_true(state_now() == IDLE, "idle when disabled");
    expect_true({bias_en, pump_en, park, fast, slow, start, locked} == 7'b0, "outputs off");
    write_register(ADDR_CTRL, 8'h05);
    wait_state(PARK, 4, cycles);
    expect_true(cycles >= 0 && park && bias_en, "park after enable");
    end_case("no_band_enable", $sformatf("park after %0d cycles", cycles));

    // lock after 64 in-window cycles, with a broken first streak
    begin_case();
    start_band3(cycles);
    expect_true(cycles > 0 && pump_en && start && !fast, "release");
    window_ok = 1'b1;
    repeat (40) @(negedge ck4);
    window_ok = 1'b0;
    repeat (2) @(negedge ck4);
    window_ok = 1'b1;
    wait_locked(1'b1, 200, cycles);
    expect_true(cycles == 66, "64 cycles after the synchroniser");
    expect_true(state_now() == LOCKED, "state locked");
    end_case("lock_after_64", $sformatf("locked %0d cycles after inwin", cycles));

    // lose lock after 4 out-of-window cycles
    begin_case();
    window_ok = 1'b0;
    repeat (3) @(negedge ck4);
    window_ok = 1'b1;
    repeat (10) @(negedge ck4);
    expect_true(locked, "3 misses kept lock");
    window_ok = 1'b0;
    wait_locked(1'b0, 20, cycles);
    expect_true(cycles == 6, "4 cycles after the synchroniser");
    expect_true(state_now() == PARK && park && !pump_en, "auto restart to park");
    read_register(ADDR_STATUS, value);
    expect_true(value[1], "loss sticky set");
    write_register(ADDR_STATUS, 8'h02);
    read_register(ADDR_STATUS, value);
    expect_true(!value[1], "loss sticky cleared by 1");
    end_case("loss_after_4", $sformatf("unlocked %0d cycles after inwin fell", cycles));

    // keep tracking after a loss with auto restart off
    begin_case();
    start_band3(cycles);
    write_register(ADDR_CTRL, 8'h01);
    lock_now(cycles);
    expect_true(cycles > 0, "locked");
    window_ok = 1'b0;
    wait_locked(1'b0, 20, cycles);
    repeat (2) @(negedge ck4);
    read_register(ADDR_STATUS, value);
    expect_true(state_now() == TRACK && pump_en && start && value[1], "tracking unlocked");
    window_ok = 1'b1;
    wait_locked(1'b1, 200, cycles);
    expect_true(cycles > 0, "relocked");
    end_case("loss_no_restart", $sformatf("relocked after %0d cycles", cycles));

    // time out a start that never locks
    begin_case();
    start_band3(cycles);
    wait_state(PARK, 1000, cycles);
    expect_true(cycles == 375, "375 cycles from release");
    read_register(ADDR_STATUS, value);
    expect_true(value[1] && !value[0], "loss sticky set");
    end_case("start_timeout", $sformatf("park %0d cycles after release", cycles));

    // time out with auto restart off
    begin_case();
    start_band3(cycles);
    write_register(ADDR_CTRL, 8'h01);
    repeat (400) @(negedge ck4);
    read_register(ADDR_STATUS, value);
    expect_true(state_now() == TRACK && pump_en && value[1], "tracking after time-out");
    lock_now(cycles);
    expect_true(cycles > 0, "locked after time-out");
    end_case("timeout_no_restart", $sformatf("locked %0d cycles after inwin", cycles));

    // restart on band and pump writes while locked
    begin_case();
    start_band3(cycles);
    lock_now(cycles);
    write_register(ADDR_BAND, 8'h05);
    expect_true(state_now() == PARK && !locked && !pump_en && park, "band write parks");
    read_register(ADDR_BAND, value);
    expect_true(value == 8'h03, $sformatf("band reads %0d", value));
    wait_state(TRACK, 2000, cycles);
    expect_true(band == 3'd3, "searched band kept");
    lock_now(cycles);
    write_register(ADDR_PUMP, 8'h01);
    expect_true(state_now() == PARK && !locked && !pump_en && park, "pump write parks");
    wait_state(TRACK, 2000, cycles);
    expect_true(icp == table_code(band, 1'b0, 1'b0), "table code kept");
    end_case("code_writes", "both writes restarted at park");

    // start from the registers in manual mode
    begin_case();
    setup(178.0, 0.9, 1.15, DRIFT_NONE, 0.0);
    write_register(ADDR_CTRL, 8'h04);
    write_register(ADDR_BAND, 8'h06);
    write_register(ADDR_PUMP, 8'h01);
    write_register(ADDR_CTRL, 8'h0f);
    wait_state(TRACK, 200, cycles);
    expect_true(cycles > 0 && band == 3'd6 && icp == 2'd1, $sformatf("band %0d icp %0d", band, icp));
    expect_true(trail == "", "no trials");
    read_register(ADDR_PUMP, value);
    expect_true(value == 8'h01, "pump reads code in use");
    end_case("manual_codes", $sformatf("band %0d icp %0d", band, icp));

    // stop the clock while locked
    begin_case();
    start_band3(cycles);
    lock_now(cycles);
    @(negedge ck4);
    clock_on = 1'b0;
    #5 ckok = 1'b0;
    #1;
    read_register(ADDR_STATUS, value);
    expect_true(!locked && !pump_en && !value[0], "lock and pump cleared with no clock");
    expect_true(value[2], "clock lost set with no clock");
    #20 ckok = 1'b1;
    #5 clock_on = 1'b1;
    wait_state(PARK, 10, cycles);
    expect_true(cycles > 0, "park after the clock returns");
    wait_state(TRACK, 2000, cycles);
    lock_now(cycles);
    expect_true(cycles > 0, "relocked");
    read_register(ADDR_STATUS, value);
    expect_true(value[2], "clock lost held");
    write_register(ADDR_STATUS, 8'h04);
    read_register(ADDR_STATUS, value);
    expect_true(!value[2] && value[0], "clock lost cleared by 1");
    end_case("clock_loss", "cleared with ck4 stopped, relocked");

    $display("failures = %0d", failures);
    $finish(0);
  end

  // stop a hung run
  initial begin
    #200000;
    $fatal(1, "time-out");
  end

endmodule
