// tb_reset: reset test of the calibration search (timbrel_cal) in Icarus (four-state).
//
// Every flop powers up unknown (x). EN is unknown until 5 ns, then held low: the search's only reset. The
// outputs (CODE[4:0], DONE) are checked for x or z
//   - with CLK stopped, 5 ns after EN fell;
//   - at each rising and falling CLK edge (+1 ns) for 3 cycles with EN low;
//   - at each edge through a whole search after EN rises, and 4 cycles past DONE.
// Each unknown output bit at a check counts once. The values are checked too: CODE 16 and DONE 0 while EN is low,
// and the search ends on 9 for a comparator model with CMP = (CODE > 9), decided on CLK's falling edge.
// Prints `RESET PASS` or `RESET FAIL`, then `RESET unknown_outputs=N failures=F checks=M`.

`timescale 1ns / 1ps

module tb_reset;

  logic       clk = 1'b0;
  bit         clk_on = 1'b0;
  logic       en;
  logic       range_i = 1'b1;
  logic [2:0] cap_i = 3'd5;
  logic       cmp = 1'b0;
  logic [4:0] code;
  logic       done;

  always #50 clk = clk_on ? ~clk : 1'b0;

  timbrel_cal u_dut (
      .clk(clk), .en(en), .range_i(range_i), .cap_i(cap_i), .cmp(cmp), .code(code), .done(done)
  );

  // Comparator model: decides on the falling edge, CMP = 1 above the threshold (between codes 9 and 10).
  always @(negedge clk) cmp <= #3 (code > 5'd9);

  integer n_unknown = 0;
  integer n_fail = 0;
  integer n_checks = 0;

  task automatic check_known(input string when);
    integer b;
    logic [5:0] outs;
    string name;
    outs = {done, code};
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

  task automatic check_value(input bit ok, input string what, input string expected);
    n_checks++;
    if (!ok) begin
      n_fail++;
      if (n_fail <= 10)
        $display("FAIL t=%0.1f ns %s: expected %s, got CODE %0d DONE %b", $realtime, what, expected, code, done);
    end
  endtask

  integer i;

  initial begin
    #5 en = 1'b0;
    #5;
    check_known("EN low, CLK stopped");
    check_value(code === 5'd16 && done === 1'b0, "rest state, CLK stopped", "CODE 16 DONE 0");
    #23 clk_on = 1'b1;
    repeat (6) begin
      @(clk);
      #1 check_known("EN low, CLK running");
      check_value(code === 5'd16 && done === 1'b0, "rest state, CLK running", "CODE 16 DONE 0");
    end
    #20 en = 1'b1;
    for (i = 0; i < 2 * 21; i++) begin
      @(clk);
      #1 check_known("EN high");
    end
    check_value(code === 5'd9 && done === 1'b1, "search result", "CODE 9 DONE 1");
    if (n_unknown == 0 && n_fail == 0) $display("RESET PASS");
    else $display("RESET FAIL");
    $display("RESET unknown_outputs=%0d failures=%0d checks=%0d", n_unknown, n_fail, n_checks);
    $finish;
  end

endmodule
