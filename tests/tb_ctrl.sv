// tb_ctrl: self-checking bench of ctrl (rtl/ctrl.sv, or the flow's gate-level netlist with
// the kit's cell models). It computes each output's expected value itself:
//   ben = en, benb = not en, and each bank line g<bank>_k = trim[k] and en.
// 1. Reset: en low and the trim pins low from time 0; every output must be known (no X or
//    Z) and at its off level.
// 2. Every trim code 0..31 at en low, then at en high, then en low again: after each step
//    every output is checked for X/Z and against its expected value.
// 3. Trim pins undriven (Z) and then unknown (X) with en low: every bank line must still be
//    low and known (design review R9: a defined off level with en low).
// Prints one line per failing output, then "failures = N" and "tb_ctrl: finished". A
// watchdog at a fixed simulated time ends a run that never finishes with a fatal error.
`timescale 1ns / 1ps

module tb_ctrl;
  logic       en;
  logic [4:0] trim;
  wire        ben, benb;
  wire [4:0]  ga1, gb1, ga2, gb2;
  int         failures = 0;
  int         checks = 0;

  ctrl dut (
    .en(en), .trim0(trim[0]), .trim1(trim[1]), .trim2(trim[2]), .trim3(trim[3]), .trim4(trim[4]),
    .ben(ben), .benb(benb),
    .ga1_0(ga1[0]), .ga1_1(ga1[1]), .ga1_2(ga1[2]), .ga1_3(ga1[3]), .ga1_4(ga1[4]),
    .gb1_0(gb1[0]), .gb1_1(gb1[1]), .gb1_2(gb1[2]), .gb1_3(gb1[3]), .gb1_4(gb1[4]),
    .ga2_0(ga2[0]), .ga2_1(ga2[1]), .ga2_2(ga2[2]), .ga2_3(ga2[3]), .ga2_4(ga2[4]),
    .gb2_0(gb2[0]), .gb2_1(gb2[1]), .gb2_2(gb2[2]), .gb2_3(gb2[3]), .gb2_4(gb2[4])
  );

  // one output against its expected value; X or Z is always a failure
  task automatic check1(input string name, input logic got, input logic want, input string step);
    checks++;
    if ($isunknown(got)) begin
      failures++;
      $display("FAIL %s: %s is %b (unknown), expected %b", step, name, got, want);
    end else if (got !== want) begin
      failures++;
      $display("FAIL %s: %s is %b, expected %b", step, name, got, want);
    end
  endtask

  // every output, expected values computed from the enable and the code
  task automatic check_all(input logic en_v, input logic [4:0] code, input string step);
    logic on;
    on = en_v;
    check1("ben", ben, on, step);
    check1("benb", benb, !on, step);
    for (int k = 0; k < 5; k++) begin
      check1($sformatf("ga1_%0d", k), ga1[k], code[k] & on, step);
      check1($sformatf("gb1_%0d", k), gb1[k], code[k] & on, step);
      check1($sformatf("ga2_%0d", k), ga2[k], code[k] & on, step);
      check1($sformatf("gb2_%0d", k), gb2[k], code[k] & on, step);
    end
  endtask

  // the bank lines alone, off and known, with the trim pins not at a logic level
  task automatic check_banks_off(input string step);
    check1("ben", ben, 1'b0, step);
    check1("benb", benb, 1'b1, step);
    for (int k = 0; k < 5; k++) begin
      check1($sformatf("ga1_%0d", k), ga1[k], 1'b0, step);
      check1($sformatf("gb1_%0d", k), gb1[k], 1'b0, step);
      check1($sformatf("ga2_%0d", k), ga2[k], 1'b0, step);
      check1($sformatf("gb2_%0d", k), gb2[k], 1'b0, step);
    end
  endtask

  // watchdog: the whole bench takes about 1 us of simulated time
  initial begin
    #100000;
    $fatal(1, "tb_ctrl: watchdog at 100 us, the bench did not finish");
  end

  initial begin
    // 1. reset: en low, code 0 from time 0
    en = 1'b0;
    trim = 5'd0;
    #10 check_all(1'b0, 5'd0, "reset");

    // 2. every code at en low, en high, then en low again
    for (int e = 0; e < 3; e++) begin
      for (int c = 0; c < 32; c++) begin
        en = (e == 1);
        trim = c[4:0];
        #10 check_all(en, trim, $sformatf("en=%0b code=%0d", en, c));
      end
    end

    // 3. trim pins undriven, then unknown, with en low
    en = 1'b0;
    trim = 5'bzzzzz;
    #10 check_banks_off("en=0 trim=z");
    trim = 5'bxxxxx;
    #10 check_banks_off("en=0 trim=x");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("tb_ctrl: finished");
    $finish;
  end
endmodule
