// tb_reset: reset test of the calibration search (timbrel_cal) in Icarus (four-state).
//
// Two instances on one clock, every flop of both powering up unknown (x), each with one reset alone:
//   u_dut: EN unknown until 5 ns, then held low (POR_N high from 5 ns); EN rises after 3 cycles;
//   u_por: the power-up with EN high: EN high and POR_N low from 5 ns; POR_N rises after 3 cycles, EN still high.
// The outputs of both (CODE[4:0], DONE) are checked for x or z
//   - with CLK stopped, 5 ns after the reset asserted;
//   - at each rising and falling CLK edge (+1 ns) for 3 cycles in reset;
//   - at each edge through a whole search after the release, and 4 cycles past DONE.
// Each unknown output bit at a check counts once. The values are checked too: CODE 16 and DONE 0 in reset, and
// each search ends on 9 for a comparator model with CMP = (CODE > 9), decided on CLK's falling edge.
// Prints `RESET PASS` or `RESET FAIL`, then `RESET unknown_outputs=N failures=F checks=M`.

`timescale 1ns / 1ps

module tb_reset;

  logic       clk = 1'b0;
  bit         clk_on = 1'b0;
  logic       en;
  logic       por_n;
  logic       range_i = 1'b1;
  logic [2:0] cap_i = 3'd5;
  logic       cmp = 1'b0;
  logic [4:0] code;
  logic       done;
  logic       en_p;
  logic       por_n_p;
  logic       cmp_p = 1'b0;
  logic [4:0] code_p;
  logic       done_p;

  always #50 clk = clk_on ? ~clk : 1'b0;

  timbrel_cal u_dut (
      .clk(clk), .en(en), .por_n(por_n), .range_i(range_i), .cap_i(cap_i), .cmp(cmp), .code(code), .done(done)
  );

  timbrel_cal u_por (
      .clk(clk), .en(en_p), .por_n(por_n_p), .range_i(range_i), .cap_i(cap_i), .cmp(cmp_p), .code(code_p),
      .done(done_p)
  );

  // Comparator models: decide on the falling edge, CMP = 1 above the threshold (between codes 9 and 10).
  always @(negedge clk) cmp <= #3 (code > 5'd9);
  always @(negedge clk) cmp_p <= #3 (code_p > 5'd9);

  integer n_unknown = 0;
  integer n_fail = 0;
  integer n_checks = 0;

  task automatic check_known1(input string when, input logic [5:0] outs);
    integer b;
    string name;
    n_checks++;
    for (b = 0; b < 6; b++) begin
      if (outs[b] !== 1'b0 && outs[b] !== 1'b1) begin
        n_unknown++;
        name = $sformatf("CODE%0d", b);
        if (b == 5) name = "DONE";
        if (n_unknown <= 10)
          $display("FAIL t=%0.1f ns %s: %s unknown: expected 0 or 1, got %b", $realtime, when, name, outs[b]);
      end
    end
  endtask

  // Both instances' outputs known.
  task automatic check_known(input string when);
    check_known1({"EN reset: ", when}, {done, code});
    check_known1({"power-on reset: ", when}, {done_p, code_p});
  endtask

  task automatic check_value1(input bit ok, input string what, input string expected, input logic [4:0] c,
                              input logic d);
    n_checks++;
    if (!ok) begin
      n_fail++;
      if (n_fail <= 10)
        $display("FAIL t=%0.1f ns %s: expected %s, got CODE %0d DONE %b", $realtime, what, expected, c, d);
    end
  endtask

  // Both instances at CODE c_want, DONE d_want.
  task automatic check_value(input logic [4:0] c_want, input logic d_want, input string what,
                             input string expected);
    check_value1(code === c_want && done === d_want, {"EN reset: ", what}, expected, code, done);
    check_value1(code_p === c_want && done_p === d_want, {"power-on reset: ", what}, expected, code_p, done_p);
  endtask

  integer i;

  initial begin
    #5 en = 1'b0;
    por_n   = 1'b1;
    en_p    = 1'b1;
    por_n_p = 1'b0;
    #5;
    check_known("in reset, CLK stopped");
    check_value(5'd16, 1'b0, "rest state, CLK stopped", "CODE 16 DONE 0");
    #23 clk_on = 1'b1;
    repeat (6) begin
      @(clk);
      #1 check_known("in reset, CLK running");
      check_value(5'd16, 1'b0, "rest state, CLK running", "CODE 16 DONE 0");
    end
    #20 en = 1'b1;
    por_n_p = 1'b1;
    for (i = 0; i < 2 * 21; i++) begin
      @(clk);
      #1 check_known("released");
    end
    check_value(5'd9, 1'b1, "search result", "CODE 9 DONE 1");
    if (n_unknown == 0 && n_fail == 0) $display("RESET PASS");
    else $display("RESET FAIL");
    $display("RESET unknown_outputs=%0d failures=%0d checks=%0d", n_unknown, n_fail, n_checks);
    $finish;
  end

endmodule
