// dactap logic around the real-number model

`timescale 1ps / 1fs

module dactap_logic_tb;

  import dactap_params::*;

  `include "dactap_registers.svh"

  // limits in input cycles unless named otherwise
  localparam int  LOCK_LIMIT     = 2000;
  localparam int  HOLD_CYCLES    = 500;
  localparam int  SETTLE_CYCLES  = 200;
  localparam int  NO_BAND_CYCLES = 4000;
  localparam int  STAY_CYCLES    = 1000;
  localparam int  CKOK_PERIODS   = 5;
  localparam real STOP_TIME      = 50000.0;
  localparam int  LOSS_LIMIT     = 40;
  localparam int  STEP_HOLD      = 200;
  localparam int  TIMEOUT_CK4    = 375;
  localparam int  RESTART_CK4    = 100;
  localparam real NOMINAL_PERIOD = 500.0;
  localparam int  DRIFT_CYCLES   = 1000;
  localparam int  MISS_WATCH     = 150;

  // After lock vctrl must lie within this share of VLO to VHI either side of VMID.
  localparam real CENTRE_SHARE = 0.35;

  localparam int ELEMENTS = 16;

  // input clock
  real         period = 0.0;
  real         stretch = 0.0;
  int          skips = 0;
  bit          running = 1'b0;
  int unsigned cycle = 0;
  logic        ck = 1'b0;

  // logic and model
  logic       rst_n;
  logic       div_rst;
  logic [1:0] addr = ADDR_STATUS;
  logic       we = 1'b0;
  logic [7:0] wdata = 8'h00;
  logic [7:0] rdata;
  logic       bias_en, pump_en, park, fast, slow, start, locked;
  logic [1:0] icp;
  logic [2:0] band;
  logic [7:0] ph;
  logic       ck4, late, inwin, ckok;
  real        vctrl;

  dactap_ctrl ctrl (.ck4(ck4), .rst_n(rst_n), .late(late), .inwin(inwin), .ckok(ckok),
                    .addr(addr), .we(we), .wdata(wdata), .rdata(rdata), .bias_en(bias_en),
                    .pump_en(pump_en), .park(park), .fast(fast), .slow(slow), .start(start),
                    .icp(icp), .band(band), .locked(locked));

  dactap_core_model core (.ck(ck), .start(start), .bias_en(bias_en), .pump_en(pump_en),
                          .park(park), .fast(fast), .slow(slow), .icp(icp), .band(band),
                          .div_rst(div_rst), .ph(ph), .ck4(ck4), .late(late), .inwin(inwin),
                          .ckok(ckok), .vctrl(vctrl));

  // Run the input clock, held low while stopped. A stretch lengthens one high
  // half, so every later edge moves by that much. A skip holds one pulse low and
  // still counts its cycle.
  initial begin
    real extra;
    wait (period > 0.0);
    forever begin
      if (!running) wait (running);
      #(period / 2);
      cycle++;
      if (skips > 0) begin
        skips--;
        #(period / 2);
        continue;
      end
      ck = 1'b1;
      extra = stretch;
      stretch = 0.0;
      #(period / 2 + extra) ck = 1'b0;
    end
  end

  // Test hook, off unless +slow_above is given: every band above slow_above runs slower by
  // slow_scale, which places the line between two bands.
  int  slow_above = -1;
  real slow_scale = 1.0;

  always @(band or slow_above)
    if (slow_above >= 0) core.line.scale = band > slow_above ? slow_scale : 1.0;

  // count and print failed checks
  int failures = 0;
  int ckok_falls = 0;
  int pull_hazards = 0;

  task automatic check(input bit condition, input string what);
    assert (condition) else begin
      failures++;
      $display("logic: FAIL %s at %.0f ps", what, $realtime);
    end
  endtask

  // check that ckok stays high while the clock runs (S3)
  bit clock_steady = 1'b0;

  always @(posedge ckok) if (running) clock_steady = 1'b1;

  always @(negedge ckok)
    if (clock_steady) begin
      ckok_falls++;
      check(1'b0, "ckok fell with the input clock running");
    end

  // check that pump and pulls never overlap
  always @(park, fast, slow, pump_en) begin
    #0.5;
    if (int'(park) + int'(fast) + int'(slow) > 1 || (pump_en && (park || fast || slow))) begin
      pull_hazards++;
      check(1'b0, $sformatf("pump_en %b with park %b fast %b slow %b", pump_en, park, fast, slow));
    end
  end

  // count lock claims, releases and ck4 edges
  int  lock_claims = 0;
  int  releases = 0;
  int  ck4_edges = 0;

  always @(posedge locked) lock_claims++;
  always @(posedge start) releases++;
  always @(ck4) ck4_edges++;

  // log states on the STATUS port and exits from no band
  logic [7:0] states_seen = '0;
  bit         hold_no_band = 1'b0;
  int         no_band_exits = 0;

  always @(negedge ck4)
    if (addr == ADDR_STATUS) begin
      states_seen[rdata[7:5]] = 1'b1;
      if (hold_no_band && rdata[7:5] != NO_BAND) no_band_exits++;
    end

  // count out-of-window PFD pulses
  int   window_misses = 0;
  logic pfd_pulse;

  assign pfd_pulse = core.up | core.dn;

  always @(posedge pfd_pulse) begin
    #(WINDOW + 1.0);
    if (!inwin) window_misses++;
  end

  // Phase error at each compare, t(16th tap) - t(reference), pairing edges within half a
  // period; compares with an edge missing give none.
  real  refd_at = -1.0e9;
  real  fb_at = -1.0e9;
  bit   refd_paired = 1'b1;
  bit   fb_paired = 1'b1;
  real  last_error = 0.0;
  bit   watching = 1'b0;
  bit   inwin_fell, ckok_fell;
  real  base_error = 0.0;
  real  excursion = 0.0;
  int unsigned out_cycle = 0;

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  task automatic note_error(input real error);
    last_error = error;
    if (!watching || ckok_fell) return;
    if (magnitude(error - base_error) > excursion) excursion = magnitude(error - base_error);
    if (magnitude(error) > WINDOW - PFD_RESET_DELAY) out_cycle = cycle;
  endtask

  always @(posedge core.refd) begin
    refd_at = $realtime;
    refd_paired = 1'b0;
    if (!fb_paired && refd_at - fb_at < period / 2) begin
      note_error(fb_at - refd_at);
      {refd_paired, fb_paired} = 2'b11;
    end
  end

  always @(posedge core.fb) begin
    fb_at = $realtime;
    fb_paired = 1'b0;
    if (!refd_paired && fb_at - refd_at < period / 2) begin
      note_error(fb_at - refd_at);
      {refd_paired, fb_paired} = 2'b11;
    end
  end

  // A clock loss ends the watch: the logic then parks, which is flagged.
  always @(negedge inwin) if (watching) inwin_fell = 1'b1;
  always @(negedge ckok) if (watching) ckok_fell = 1'b1;

  // Wrap spacing t(ph0) - t(ph7) while watching. ph0 and ph7 alternate while the
  // phases keep their order; two ph0 edges in a row mean ph7 fired after the next
  // ph0, and the wrap spacing is then negative.
  real ph0_at, ph7_at;
  int  last_phase = -1;
  real least_wrap = 1.0e9;

  always @(posedge ph[0])
    if (watching && !ckok_fell) begin
      if (last_phase == 7 && $realtime - ph7_at < least_wrap) least_wrap = $realtime - ph7_at;
      if (last_phase == 0) least_wrap = -1.0;
      ph0_at = $realtime;
      last_phase = 0;
    end

  always @(posedge ph[7])
    if (watching && !ckok_fell) begin
      if (last_phase == 7 && ph0_at - $realtime < least_wrap) least_wrap = ph0_at - $realtime;
      ph7_at = $realtime;
      last_phase = 7;
    end

  // register access
  localparam real REGISTER_SETTLE = 1.0;
  `include "dactap_register_tasks.svh"

  // evaluate the line equations of the parameter set
  function automatic real line_delay(input logic [2:0] code, input real v);
    real n;
    n = core.vtoi.level(v);
    return ELEMENTS * (band_intrinsic(code) + band_charge(code) / n + band_quadratic(code) / (n * n));
  endfunction

  // find the band the search alone keeps at park
  function automatic int park_band(input real line_period);
    int kept;
    kept = 0;
    for (int code = 0; code < 8; code++)
      if (line_delay(code[2:0], PARK_V) <= line_period) kept = code;
    return kept;
  endfunction

  function automatic bit reaches(input logic [2:0] code, input real line_period);
    return line_delay(code, VHI) <= line_period && line_period <= line_delay(code, VLO);
  endfunction

  // print a result line
  task automatic result(input string name, input real value);
    if (value == $rtoi(value)) $display("logic: %s = %0d", name, $rtoi(value));
    else $display("logic: %s = %.6g", name, value);
  endtask

  // reset the logic and the divider with the clock running
  int unsigned released_cycle;

  task automatic release_reset();
    rst_n = 1'b0;
    div_rst = 1'b1;
    running = 1'b1;
    #1.0;
    #(period / 2) div_rst = 1'b0;
    #(2 * period) rst_n = 1'b1;
    released_cycle = cycle;
    check(ckok === 1'b1, "ckok low at the release of reset");
  endtask

  // input cycles from a count until locked reaches a level, -1 past the limit
  task automatic wait_locked(input logic level, input int unsigned from, input int limit,
                             output int cycles);
    wait (locked === level || cycle - from >= limit);
    cycles = locked === level ? int'(cycle - from) : -1;
  endtask

  // hold lock for a number of cycles
  task automatic hold_lock(input int length, output bit held);
    int unsigned from;
    from = cycle;
    wait (locked !== 1'b1 || cycle - from >= length);
    held = locked === 1'b1;
  endtask

  task automatic run_cycles(input int length);
    int unsigned from;
    from = cycle;
    wait (cycle - from >= length);
  endtask

  // lock from reset, with the STATUS checks
  task automatic lock_from_reset(output int cycles, input bit expect_guard = 1'b0);
    logic [7:0] value;
    release_reset();
    wait_locked(1'b1, released_cycle, LOCK_LIMIT, cycles);
    check(cycles >= 0, $sformatf("no lock within %0d cycles of reset", LOCK_LIMIT));
    result("locked", cycles >= 0);
    if (cycles < 0) return;
    result("lock_cycles", cycles);
    read_register(ADDR_STATUS, value);
    check(value[7:5] == LOCKED && value[LOCKED_BIT], $sformatf("STATUS %b after lock", value));
    check(value[GUARD_BIT] == expect_guard && !value[NO_BAND_BIT],
          $sformatf("outside guard %b, no band %b", value[GUARD_BIT], value[NO_BAND_BIT]));
  endtask

  // relock after an event, through park
  task automatic relock(input string name, input int unsigned from);
    int cycles;
    wait_locked(1'b1, from, LOCK_LIMIT, cycles);
    check(cycles >= 0, $sformatf("no relock within %0d cycles after %s", LOCK_LIMIT, name));
    check(states_seen[PARK], $sformatf("no park after %s", name));
    result({name, "_relocked"}, cycles >= 0);
    if (cycles >= 0) result({name, "_relock_cycles"}, cycles);
  endtask

  // print the lock point
  task automatic lock_point();
    result("band", band);
    result("icp", icp);
    result("vctrl", vctrl);
  endtask

  // lock from reset and hold
  task automatic case_lock(input bit edge_check, input bit centre_check);
    int cycles;
    bit held;
    real line_period, share;
    lock_from_reset(cycles);
    if (cycles < 0) return;
    hold_lock(HOLD_CYCLES, held);
    check(held, $sformatf("lock not held for %0d cycles", HOLD_CYCLES));
    result("held", held);
    lock_point();

    // check for a band that holds T/16 (R1)
    if (edge_check) begin
      line_period = period;
      result("park_band", park_band(line_period));
      result("band_fast_ps", line_delay(band, VHI) / ELEMENTS);
      result("band_slow_ps", line_delay(band, VLO) / ELEMENTS);
      check(reaches(band, line_period), $sformatf("band %0d does not hold T/16", band));
    end

    // check the lock point against park (C1)
    share = (vctrl - VMID) / (VHI - VLO);
    result("centre_share", share);
    if (centre_check) begin
      check(share <= CENTRE_SHARE && share >= -CENTRE_SHARE,
            $sformatf("vctrl %.4f V is %.1f%% of the range from park", vctrl, 100.0 * share));
    end
  endtask

  // find no band and keep it until enable goes 0 then 1
  task automatic case_no_band();
    logic [7:0] value;
    int unsigned from;
    release_reset();
    run_cycles(NO_BAND_CYCLES);
    read_register(ADDR_STATUS, value);
    check(value[7:5] == NO_BAND && value[NO_BAND_BIT] && !value[GUARD_BIT] && !value[LOCKED_BIT],
          $sformatf("STATUS %b after %0d cycles", value, NO_BAND_CYCLES));
    check(lock_claims == 0 && locked === 1'b0, $sformatf("%0d lock claims", lock_claims));
    check(park && !pump_en && !start, "outputs in no band");
    result("no_band", value[NO_BAND_BIT]);
    result("state", value[7:5]);
    result("lock_claims", lock_claims);
    if (value[7:5] != NO_BAND) return;

    // move the clock into range and keep no band
    hold_no_band = 1'b1;
    period = NOMINAL_PERIOD;
    run_cycles(STAY_CYCLES);
    hold_no_band = 1'b0;
    check(no_band_exits == 0, $sformatf("left no band %0d times with enable high", no_band_exits));
    check(lock_claims == 0, "lock claimed in no band");
    result("no_band_exits", no_band_exits);

    // write enable 0 then 1
    write_register(ADDR_CTRL, 8'h04);
    @(negedge ck4);
    check(rdata[7:5] == IDLE, $sformatf("STATUS %b with enable 0", rdata));
    states_seen = '0;
    write_register(ADDR_CTRL, 8'h05);
    from = cycle;
    relock("enable", from);
  endtask

  // stop the clock while locked (R5)
  task automatic case_clock_stop();
    int cycles;
    int edges_at_fall;
    real last_edge, fall_time;
    logic [7:0] value;
    lock_from_reset(cycles);
    if (cycles < 0) return;
    run_cycles(SETTLE_CYCLES);

    // stop after a falling edge
    clock_steady = 1'b0;
    running = 1'b0;
    @(negedge ck);
    last_edge = $realtime;
    while (ckok && $realtime - last_edge < STOP_TIME) #10;
    fall_time = $realtime - last_edge;
    check(!ckok && fall_time <= CKOK_PERIODS * period,
          $sformatf("ckok fell %.0f ps after the last edge", fall_time));
    result("ckok_fall_periods", fall_time / period);
    #100;
    edges_at_fall = ck4_edges;
    check(!locked && !pump_en, $sformatf("locked %b pump_en %b with the clock stopped", locked,
                                         pump_en));

    // read clock lost with ck4 stopped (C7)
    read_register(ADDR_STATUS, value);
    check(value[CLOCK_LOST_BIT] && !value[LOCKED_BIT], $sformatf("STATUS %b while stopped", value));
    result("clock_lost_stopped", value[CLOCK_LOST_BIT]);
    #(STOP_TIME - ($realtime - last_edge));
    check(ck4_edges == edges_at_fall, "ck4 ran with the input stopped");
    check(!locked && !pump_en, "lock or pump on at the end of the stop");

    // return and relock from park
    states_seen = '0;
    running = 1'b1;
    relock("return", cycle);
    if (!locked) return;
    read_register(ADDR_STATUS, value);
    check(value[CLOCK_LOST_BIT], "clock lost cleared by the return");
    result("clock_lost_after", value[CLOCK_LOST_BIT]);
    write_register(ADDR_STATUS, 8'h04);
    read_register(ADDR_STATUS, value);
    check(!value[CLOCK_LOST_BIT] && value[LOCKED_BIT], $sformatf("STATUS %b after clearing",
                                                                 value));
    result("clock_lost_cleared", !value[CLOCK_LOST_BIT]);
  endtask

  // write band and pump codes while locked
  task automatic code_write(input logic [1:0] address, input logic [7:0] value, input string name);
    int unsigned from;
    states_seen = '0;
    write_register(address, value);
    from = cycle;
    check(rdata[7:5] == PARK && !locked && !pump_en && park,
          $sformatf("%s write: STATUS %b pump_en %b park %b", name, rdata, pump_en, park));
    relock(name, from);
  endtask

  task automatic case_code_write();
    int cycles;
    lock_from_reset(cycles);
    if (cycles < 0) return;
    run_cycles(SETTLE_CYCLES);
    code_write(ADDR_BAND, 8'h07, "band_write");
    if (!locked) return;
    run_cycles(SETTLE_CYCLES);
    code_write(ADDR_PUMP, 8'h01, "pump_write");
  endtask

  // Step the input phase by a quarter period. The line delays the input itself, so the
  // step reaches the line and the reference alike and misses the window for one or two
  // compares only: lock must hold and the error return inside the window.
  task automatic case_phase_step();
    int cycles;
    bit held;
    lock_from_reset(cycles);
    if (cycles < 0) return;
    run_cycles(SETTLE_CYCLES);
    @(posedge ck);
    stretch = period / 4;
    window_misses = 0;
    hold_lock(STEP_HOLD, held);
    check(held, "lock lost after a quarter-period phase step");
    check(inwin === 1'b1, "phase error outside the window after a quarter-period phase step");
    result("step_held", held);
    result("window_misses", window_misses);
  endtask

  // Delete input pulses in lock. The pump's cap must keep tap 16 within T/16 of its place,
  // so the phases keep their order, and the error must come back to its window, unless the
  // gap outlasts the clock-presence detector: then the loss is flagged and the loop relocks.
  task automatic missing_pulses(input int count, input string name);
    int unsigned event_cycle;
    logic [7:0] value;
    base_error = last_error;
    excursion = 0.0;
    least_wrap = 1.0e9;
    last_phase = -1;
    out_cycle = 0;
    inwin_fell = 1'b0;
    ckok_fell = 1'b0;
    watching = 1'b1;
    run_cycles(4);

    // The ckok check (S3) is off over the gap, whose fall is a result here.
    clock_steady = 1'b0;
    @(negedge ck);
    skips = count;
    event_cycle = cycle;
    run_cycles(MISS_WATCH);
    watching = 1'b0;
    clock_steady = ckok;

    check(excursion < period / ELEMENTS, $sformatf("tap 16 moved %.2f ps after %0d missing pulses, more than T/16",
                                                   excursion, count));
    check(least_wrap > 0.0, $sformatf("ph7 fired after the next ph0 after %0d missing pulses", count));
    if (ckok_fell) begin
      read_register(ADDR_STATUS, value);
      check(value[CLOCK_LOST_BIT], $sformatf("ckok fell after %0d missing pulses with STATUS %b",
                                             count, value));
      if (!locked) relock({name, "_loss"}, cycle);
      write_register(ADDR_STATUS, 8'h04);
    end else
      check(out_cycle < event_cycle + MISS_WATCH / 2,
            $sformatf("error outside the window %0d cycles after %0d missing pulses",
                      out_cycle - event_cycle, count));
    result({name, "_excursion_ps"}, excursion);
    result({name, "_least_wrap_ps"}, least_wrap);
    result({name, "_inwin_fell"}, inwin_fell);
    result({name, "_ckok_fell"}, ckok_fell);
    result({name, "_back_cycles"}, out_cycle > event_cycle ? out_cycle - event_cycle : 0);
    result({name, "_locked"}, locked);
  endtask

  task automatic case_missing_pulses();
    int cycles;
    lock_from_reset(cycles);
    if (cycles < 0) return;
    run_cycles(SETTLE_CYCLES);
    missing_pulses(1, "one");
    if (!locked) return;
    run_cycles(SETTLE_CYCLES);
    missing_pulses(2, "two");
  endtask

  // Drift the line's delay by a share after lock, as slowly as supply or temperature would
  // move it: lock must hold with vctrl inside the control range.
  task automatic case_drift(input real share);
    int cycles;
    bit held;
    lock_from_reset(cycles);
    if (cycles < 0) return;
    lock_point();
    for (int step = 1; step <= DRIFT_CYCLES; step++) begin
      @(posedge ck);
      core.line.scale = 1.0 + share * step / DRIFT_CYCLES;
    end
    hold_lock(HOLD_CYCLES, held);
    check(held, $sformatf("lock lost with the line %+.1f%% slower", 100.0 * share));
    check(vctrl >= VLO && vctrl <= VHI,
          $sformatf("vctrl %.4f V outside the control range after the drift", vctrl));
    result("drift_held", held);
    result("drift_vctrl", vctrl);
  endtask

  // Step the input frequency beyond the reach of the locked band: the phase error stays
  // outside the window, so loss of lock is declared, the sticky bit set, and the logic
  // restarts from park and locks at the new frequency.
  task automatic case_frequency_step(input real new_period);
    int cycles;
    int unsigned from;
    logic [7:0] value;
    lock_from_reset(cycles);
    if (cycles < 0) return;
    run_cycles(SETTLE_CYCLES);
    check(!reaches(band, new_period), $sformatf("band %0d reaches the new period", band));
    states_seen = '0;
    @(negedge ck);
    period = new_period;
    from = cycle;
    wait_locked(1'b0, from, LOSS_LIMIT, cycles);
    check(cycles >= 0, $sformatf("lock held %0d cycles after the frequency step", LOSS_LIMIT));
    result("lost", cycles >= 0);
    if (cycles < 0) return;
    result("loss_cycles", cycles);
    read_register(ADDR_STATUS, value);
    check(value[LOSS_BIT], $sformatf("STATUS %b after the step", value));
    result("loss_sticky", value[LOSS_BIT]);
    relock("step", cycle);
  endtask

  // time out a start in a manual band that cannot reach T
  task automatic case_start_timeout(input logic [2:0] code);
    int count, second;
    int lock_claims_before;
    logic [7:0] value;
    check(!reaches(code, period), $sformatf("band %0d reaches T", code));
    release_reset();

    // write once the reset synchroniser has let go
    repeat (4) @(negedge ck4);
    write_register(ADDR_CTRL, 8'h06);
    write_register(ADDR_BAND, {5'b00000, code});
    write_register(ADDR_CTRL, 8'h07);
    lock_claims_before = lock_claims;

    // count ck4 cycles from the release to the sticky loss
    wait (pump_en === 1'b1 || cycle - released_cycle >= LOCK_LIMIT);
    check(pump_en === 1'b1 && band == code, $sformatf("no release in band %0d", code));
    if (pump_en !== 1'b1) return;
    count = 0;
    do begin
      @(posedge ck4);
      #1;
      count++;
    end while (!rdata[LOSS_BIT] && count < 2 * TIMEOUT_CK4);
    check(count == TIMEOUT_CK4, $sformatf("loss of lock %0d ck4 cycles after release", count));
    check(rdata[7:5] == PARK && !locked, $sformatf("STATUS %b after the time-out", rdata));
    result("timeout_ck4_cycles", count);

    // wait for the second start
    second = 0;
    while (pump_en !== 1'b1 && second < RESTART_CK4) begin
      @(posedge ck4);
      second++;
    end
    check(pump_en === 1'b1 && band == code, "no second start after the time-out");
    result("restart_ck4_cycles", second);
    check(lock_claims == lock_claims_before, "lock claimed out of reach");
    result("lock_claims", lock_claims - lock_claims_before);
  endtask

  // check that the hook places the line between band code and the next one
  task automatic check_between(input logic [2:0] code, input bit beyond);
    check(line_delay(code, SLOW_V) < period, $sformatf("band %0d late at its slow level", code));
    check(line_delay(code + 3'd1, FAST_V) * slow_scale > period,
          $sformatf("band %0d early at its fast level", code + 1));
    if (beyond)
      check(line_delay(code, VLO) < period, $sformatf("band %0d reaches T", code));
    else
      check(line_delay(code, VLO) > period, $sformatf("band %0d does not reach T", code));
  endtask

  // A line between two bands locks in the lower one, below its slow level, with outside
  // guard set.
  task automatic case_between(input logic [2:0] code);
    int cycles;
    bit held;
    logic [7:0] value;
    check_between(code, 1'b0);
    lock_from_reset(cycles, 1'b1);
    if (cycles >= 0) begin
      hold_lock(HOLD_CYCLES, held);
      check(held, $sformatf("lock not held for %0d cycles", HOLD_CYCLES));
      result("held", held);
      lock_point();
      result("static_error_ps", last_error);
      check(band == code, $sformatf("locked in band %0d", band));
      check(vctrl >= VLO && vctrl < SLOW_V,
            $sformatf("vctrl %.4f V not between the control range and the slow level", vctrl));
    end
    read_register(ADDR_STATUS, value);
    check(value[7:5] == LOCKED && value[GUARD_BIT] && !value[NO_BAND_BIT],
          $sformatf("STATUS %b after the hold", value));
    result("outside_guard", value[GUARD_BIT]);
    result("no_band", value[NO_BAND_BIT]);
  endtask

  // A line between two bands whose lock lies past the control range: the start in the
  // lower band times out into no band, which holds with no lock until a new enable.
  task automatic case_beyond(input logic [2:0] code);
    int count;
    logic [7:0] value;
    check_between(code, 1'b1);
    release_reset();

    // count ck4 cycles from the release to no band
    wait (pump_en === 1'b1 || cycle - released_cycle >= LOCK_LIMIT);
    check(pump_en === 1'b1 && band == code, $sformatf("no release in band %0d", code));
    if (pump_en === 1'b1) begin
      count = 0;
      do begin
        @(posedge ck4);
        #1;
        count++;
      end while (rdata[7:5] != NO_BAND && count < 2 * TIMEOUT_CK4);
      check(count == TIMEOUT_CK4, $sformatf("no band %0d ck4 cycles after release", count));
      result("timeout_ck4_cycles", count);
    end

    // hold no band
    hold_no_band = 1'b1;
    run_cycles(STAY_CYCLES);
    hold_no_band = 1'b0;
    read_register(ADDR_STATUS, value);
    check(value[7:5] == NO_BAND && value[NO_BAND_BIT] && value[GUARD_BIT] && !value[LOSS_BIT]
          && !value[LOCKED_BIT], $sformatf("STATUS %b in no band", value));
    check(no_band_exits == 0, $sformatf("left no band %0d times with enable high", no_band_exits));
    check(lock_claims == 0 && locked === 1'b0, $sformatf("%0d lock claims", lock_claims));
    check(park && !pump_en && !start, "outputs in no band");
    result("no_band", value[NO_BAND_BIT]);
    result("state", value[7:5]);
    result("outside_guard", value[GUARD_BIT]);
    result("lock_claims", lock_claims);

    // clear the bit with a new search
    write_register(ADDR_CTRL, 8'h04);
    write_register(ADDR_CTRL, 8'h05);
    @(negedge ck4);
    read_register(ADDR_STATUS, value);
    check(value[7:5] == PARK && !value[GUARD_BIT] && !value[NO_BAND_BIT],
          $sformatf("STATUS %b after a new enable", value));
    result("guard_cleared", !value[GUARD_BIT]);
  endtask

  // lock from reset and report, judged by the sweep
  task automatic case_sweep(input int limit);
    int cycles;
    bit held;
    int unsigned from;
    release_reset();
    from = released_cycle;
    wait (locked === 1'b1 || rdata[7:5] == NO_BAND || cycle - from >= limit);
    if (rdata[7:5] == NO_BAND) run_cycles(SETTLE_CYCLES);
    result("locked", locked === 1'b1);
    result("no_band", rdata[NO_BAND_BIT]);
    result("outside_guard", rdata[GUARD_BIT]);
    result("band", band);
    result("icp", icp);
    if (locked !== 1'b1) return;
    result("lock_cycles", cycle - from);
    hold_lock(HOLD_CYCLES, held);
    result("held", held);
    result("vctrl", vctrl);
  endtask

  // run the case named by plusargs
  initial begin
    string name;
    int limit, code;
    real finish_after, new_period, share;

    if (!$value$plusargs("case=%s", name)) $fatal(1, "logic: no +case");
    if (name == "reach") begin
      result("fastest_period_ps", line_delay(3'd0, VHI));
      result("slowest_period_ps", line_delay(3'd7, VLO));
      result("window_ps", WINDOW);
      for (int code = 0; code < 8; code++) begin
        result($sformatf("fast_check_%0d_ps", code), line_delay(code[2:0], FAST_V));
        result($sformatf("slow_check_%0d_ps", code), line_delay(code[2:0], SLOW_V));
        result($sformatf("slowest_%0d_ps", code), line_delay(code[2:0], VLO));
      end
      $finish;
    end
    if (!$value$plusargs("period=%f", period) || period <= 0.0) $fatal(1, "logic: no +period");
    if ($value$plusargs("slow_above=%d", slow_above)) begin
      if (!$value$plusargs("slow_scale=%f", slow_scale) || slow_scale <= 0.0)
        $fatal(1, "logic: no +slow_scale");
      if (slow_above < 0 || slow_above > 6) $fatal(1, "logic: slow_above %0d", slow_above);
    end

    // stop a hung run
    finish_after = 20.0 * LOCK_LIMIT * (period > NOMINAL_PERIOD ? period : NOMINAL_PERIOD);
    fork
      begin
        #(finish_after);
        $fatal(1, "logic: time-out in %s", name);
      end
    join_none

    if (name == "lock") case_lock(1'b0, 1'b0);
    else if (name == "slow_end") case_lock(1'b1, 1'b0);
    else if (name == "centre") case_lock(1'b0, 1'b1);
    else if (name == "no_band") case_no_band();
    else if (name == "between" || name == "beyond") begin
      if (slow_above < 0) $fatal(1, "logic: no +slow_above");
      if (name == "between") case_between(slow_above[2:0]);
      else case_beyond(slow_above[2:0]);
    end
    else if (name == "clock_stop") case_clock_stop();
    else if (name == "code_write") case_code_write();
    else if (name == "phase_step") case_phase_step();
    else if (name == "missing_pulses") case_missing_pulses();
    else if (name == "drift") begin
      if (!$value$plusargs("drift=%f", share)) $fatal(1, "logic: no +drift");
      case_drift(share);
    end
    else if (name == "frequency_step") begin
      if (!$value$plusargs("step_period=%f", new_period)) $fatal(1, "logic: no +step_period");
      case_frequency_step(new_period);
    end
    else if (name == "start_timeout") begin
      if (!$value$plusargs("band=%d", code)) $fatal(1, "logic: no +band");
      case_start_timeout(code[2:0]);
    end else if (name == "sweep") begin
      if (!$value$plusargs("cycles=%d", limit)) $fatal(1, "logic: no +cycles");
      case_sweep(limit);
    end else $fatal(1, "logic: no case %s", name);

    result("releases", releases);
    result("ckok_falls", ckok_falls);
    result("pull_hazards", pull_hazards);
    result("failures", failures);
    $finish;
  end

endmodule
