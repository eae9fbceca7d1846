// dactap control reset testbench

`timescale 1ns / 1ps

module dactap_reset_tb;

  localparam real HALF_PERIOD = 0.8335;
  localparam int  ROUNDS      = 3;
  localparam int  CYCLES      = 600;

  logic       ck4 = 1'b0;
  logic       rst_n;
  logic       late;
  logic       inwin;
  logic       ckok;
  logic [1:0] addr;
  logic       we;
  logic [7:0] wdata;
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

  always #(HALF_PERIOD) ck4 = ~ck4;

  int unknowns = 0;
  int samples  = 0;

  // count X and Z bits
  function automatic int count_unknown(input logic [19:0] bits);
    int total = 0;
    for (int index = 0; index < 20; index++)
      if (bits[index] !== 1'b0 && bits[index] !== 1'b1) total++;
    return total;
  endfunction

  // sample every output with each register addressed
  task automatic sample_outputs();
    for (int address = 0; address < 4; address++) begin
      addr = address[1:0];
      #0.05;
      unknowns += count_unknown({rdata, bias_en, pump_en, park, fast, slow, start, icp, band, locked});
      samples++;
    end
  endtask

  // drive the inputs before reset
  task automatic drive_before(input int round);
    case (round)
      0: {late, inwin, ckok, addr, we, wdata} = 'x;
      1: {late, inwin, ckok, addr, we, wdata} = $urandom;
      default: begin
        {late, inwin, addr, we, wdata} = 'x;
        ckok = 1'b0;
      end
    endcase
  endtask

  initial begin
    int counted_before;

    rst_n = 1'bx;

    for (int round = 0; round < ROUNDS; round++) begin
      counted_before = unknowns;

      // hold reset with the inputs unknown or moving
      drive_before(round);
      #1 rst_n = 1'b0;
      repeat (4) begin
        @(negedge ck4);
        if (round == 1) drive_before(round);
      end

      // release with the inputs known
      {late, inwin, we} = 3'b000;
      ckok  = 1'b1;
      wdata = 8'h00;
      rst_n = 1'b1;

      // run with random late and inwin
      for (int cycle = 0; cycle < CYCLES; cycle++) begin
        sample_outputs();
        @(negedge ck4);
        late  = $urandom_range(1);
        inwin = $urandom_range(1);
        if (cycle % 200 == 199)
          $display("round %0d cycle %0d unknowns %0d", round, cycle + 1, unknowns - counted_before);
      end
    end

    if (samples != ROUNDS * CYCLES * 4) $fatal(1, "sampled %0d times", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish(0);
  end

  // stop a hung run
  initial begin
    #(ROUNDS * (CYCLES + 20) * 2 * HALF_PERIOD * 2);
    $fatal(1, "time-out");
  end

endmodule
