// dactap model runs for the model and loop benches
`timescale 1ps/1fs
module dactap_model_tb;
  real period;
  int unsigned limit, cycle;
  logic ck, rst_n, div_rst, with_logic;

  // preset controls, used without the logic
  logic start_p, pump_p;
  logic [1:0] icp_p;
  logic [2:0] band_p;
  real vctrl_p, release_at;

  // logic
  logic bias_en, pump_en, park, fast, slow, start, locked;
  logic [1:0] icp;
  logic [2:0] band;
  logic [7:0] rdata, ph;
  logic ck4, late, inwin, ckok;
  real vctrl;
  integer edges;

  // the register port stays on STATUS
  dactap_ctrl ctrl (.ck4(ck4), .rst_n(rst_n), .late(late), .inwin(inwin), .ckok(ckok),
                    .addr(2'd3), .we(1'b0), .wdata(8'd0), .rdata(rdata), .bias_en(bias_en),
                    .pump_en(pump_en), .park(park), .fast(fast), .slow(slow), .start(start),
                    .icp(icp), .band(band), .locked(locked));

  dactap_core_model core (
    .ck(ck), .div_rst(div_rst), .ph(ph), .ck4(ck4), .late(late), .inwin(inwin), .ckok(ckok),
    .vctrl(vctrl),
    .start(with_logic ? start : start_p), .bias_en(with_logic ? bias_en : 1'b1),
    .pump_en(with_logic ? pump_en : pump_p), .park(with_logic && park),
    .fast(with_logic && fast), .slow(with_logic && slow),
    .icp(with_logic ? icp : icp_p), .band(with_logic ? band : band_p));

  // input clock
  initial begin
    ck = 1'b0;
    cycle = 0;
    wait (period > 0.0);
    forever begin
      #(period / 2) ck = 1'b1;
      cycle++;
      #(period / 2) ck = 1'b0;
    end
  end

  // edge log for the phase error, PFD inputs after release
  always @(posedge core.refd) if (!with_logic && $realtime > release_at) $fdisplay(edges, "r %.4f", $realtime);
  always @(posedge core.fb) if (!with_logic && $realtime > release_at) $fdisplay(edges, "f %.4f", $realtime);

  initial begin
    if (!$value$plusargs("period=%f", period)) $fatal(1, "model: no +period");
    if (!$value$plusargs("cycles=%d", limit)) $fatal(1, "model: no +cycles");
    with_logic = !$test$plusargs("preset");
    rst_n = 1'b0;
    div_rst = 1'b1;
    start_p = 1'b0;
    pump_p = 1'b0;
    icp_p = 2'd2;
    band_p = 3'd4;
    release_at = 0.0;
    if (!with_logic) begin
      int value;
      if (!$value$plusargs("band=%d", value)) $fatal(1, "model: no +band");
      band_p = value;
      if (!$value$plusargs("icp=%d", value)) $fatal(1, "model: no +icp");
      icp_p = value;
      if (!$value$plusargs("vctrl=%f", vctrl_p)) $fatal(1, "model: no +vctrl");
      if (!$value$plusargs("release=%f", release_at)) $fatal(1, "model: no +release");
      edges = $fopen("edges.txt", "w");
      if (edges == 0) $fatal(1, "model: cannot write edges.txt");
    end
    // the transistor run starts from the bias point, so the bias is on at once
    if (!with_logic) force core.bias_ok = 1'b1;
    #1.0;
    if (!with_logic) begin
      core.pump.preset(vctrl_p);
      #0.01 core.vtoi.settle();
    end
    #(period / 2) div_rst = 1'b0;
    if (with_logic) begin
      #(2 * period) rst_n = 1'b1;
      run_logic();
    end else run_preset();
    $finish;
  end

  // lock from reset with the preset codes
  task automatic run_logic();
    int unsigned enabled;
    enabled = cycle;
    $display("model: enabled at cycle %0d", enabled);
    wait (locked || cycle >= enabled + limit);
    if (!locked) begin
      $display("model: locked = 0");
      $display("model: no_band = %0d", rdata[3]);
      $display("model: outside_guard = %0d", rdata[4]);
      $display("model: band = %0d", band);
      $display("model: lock_cycles = %0d", limit);
      return;
    end
    $display("model: locked = 1");
    $display("model: lock_cycles = %0d", cycle - enabled);
    // lock point, after the loop has settled further
    repeat (200) @(posedge ck);
    $display("model: band = %0d", band);
    $display("model: icp = %0d", icp);
    $display("model: vctrl = %.6f", vctrl);
    $display("model: outside_guard = %0d", rdata[4]);
    $display("model: still_locked = %0d", locked);
  endtask

  // preset codes and vctrl, release at a set time, as the transistor loop run
  task automatic run_preset();
    pump_p = 1'b1;
    if (release_at <= $realtime) $fatal(1, "model: release at %.1f ps is too early", release_at);
    #(release_at - $realtime) start_p = 1'b1;
    wait (cycle >= limit);
    $fclose(edges);
    $display("model: vctrl = %.6f", vctrl);
    $display("model: inwin = %0d", inwin);
  endtask
endmodule
