// tb_timbrel_cal: self-checking bench of the calibration search (timbrel_cal) around a behavioural model of the
// oscillator, detector and comparator.
//
// Model: amplitude = AMP0_MV + ALSB_MV * CODE (rises with code; 0 while EN is low, the tail being off).
// POR_N is the power-on reset (low while the logic's rail comes up); EN may already be high then.
// The comparator decides on CLK's falling edge and holds its decision while CLK is high (CMP = 1 when the
// amplitude is above the threshold), T_DECIDE_NS after the edge. The envelope needs T_SETTLE_NS after the code
// moves (or EN rises) to settle; a decision taken earlier is modelled as the wrong one (worst case), so a search
// that read CMP before the third rising edge would end on a wrong code.
// The threshold for an expected final code k lies half an LSB above the amplitude of code k; k = -1 puts it below
// every code (the search must end on 0).
//
// Each search is checked against the definition of the search, not against a copy of the logic:
//   - CODE 16 and DONE 0 at most two cycles after the start (EN rise, POR_N release, RANGE or CAP change);
//   - the trial codes of the expected result, MSB first (trial of bit b = result's bits above b, plus bit b),
//     each held three cycles; none below half the final code;
//   - DONE three cycles after the LSB trial moved, at most 17 cycles after the start; the result held after DONE.
// Cases: power-up with EN high (POR_N low from the start, every flop unknown; CODE 16 and DONE 0 while it is low,
// then a search after its release), every final code 0..31 (and the below-every-code threshold), RANGE and CAP changes mid-search and after
// DONE, EN-low pulses between clock edges (mid-search and after DONE), an EN-low pulse while CLK is stopped after
// DONE, and an enable after CLK was stopped with the flops in a stale state (EN synchronisers at 1,1, DONE 1).
//
// Model cases: the model's amplitude against code and its threshold at each corner (tt, slow, fast) and range
// (high, low), from the table named by +model_table=PATH (scripts/model_table.tcl's format). The comparator reads
// the table instead of the line above (same edges, same settling). Each case holds EN low, raises it and checks the
// search as above against the result of a successive approximation on the table (trial bit dropped when the
// trial's amplitude is above the threshold), then that the amplitude at the result lies within the
// specification's window (0.72-0.88 V high, 0.44-0.56 V low). Each model case is run a second time as a power-up
// with EN high: the flops left in a stale state (DONE 1, an old code), POR_N low (CODE 16 and DONE 0 at once and
// while it stays low), then released between clock edges with EN still high: the same search and window. Prints `MODEL CORNER RANGE code=N amplitude_v=A threshold_v=T
// window_v=LO..HI` for each. A missing or garbled table prints a FAIL line naming its line and stops the run
// ($fatal, non-zero exit).
//
// Prints each failure (first ten, and every one in the model cases) with its time, what was expected and what was
// seen, then `BENCH PASS checks=N` or `BENCH FAIL failures=N checks=M`.

`timescale 1ns / 1ps

module tb_timbrel_cal;

  localparam real T_CLK       = 100.0;  // 10 MHz calibration clock
  localparam real AMP0_MV     = 400.0;  // model amplitude at code 0 (pedestal)
  localparam real ALSB_MV     = 25.0;   // model amplitude step per code
  localparam real T_SETTLE_NS = 240.0;  // envelope settled this long after the code moved
  localparam real T_DECIDE_NS = 3.0;    // comparator decision after CLK's falling edge
  localparam integer N_CASE   = 6;      // model cases: corner x range, case = 2 * corner + range
  localparam real V_MAX       = 5.0;    // volts: a table figure above this is one in mV

  // ---- clock: a rising edge on a 50 ns grid; stops low -------------------------------------------
  logic clk = 1'b0;
  bit   clk_on = 1'b0;
  always #(T_CLK / 2) clk = clk_on ? ~clk : 1'b0;

  // ---- DUT -----------------------------------------------------------------------------------------
  logic       en;
  logic       por_n;
  logic       range_i;
  logic [2:0] cap_i;
  logic       cmp;
  logic [4:0] code;
  logic       done;

  timbrel_cal u_dut (
      .clk(clk), .en(en), .por_n(por_n), .range_i(range_i), .cap_i(cap_i), .cmp(cmp), .code(code), .done(done)
  );

  // ---- behavioural oscillator, detector and comparator -------------------------------------------
  real thr_mv;   // detector threshold (set by each case)
  real t_moved;  // last time the tail current moved: CODE changed or EN rose

  function automatic real amp_mv(input logic [4:0] c);
    return AMP0_MV + ALSB_MV * c;
  endfunction

  function automatic real thr_for(input integer k);
    return AMP0_MV + ALSB_MV * (k + 0.5);
  endfunction

  always @(code or posedge en or posedge por_n) t_moved = $realtime;

  // ---- the model's amplitude against code (+model_table=PATH) -------------------------------------
  real    tab_thr[0:N_CASE-1];        // threshold, V
  real    tab_amp[0:N_CASE*32-1];     // amplitude at case * 32 + code, V
  bit     tab_thr_set[0:N_CASE-1];
  bit     tab_amp_set[0:N_CASE*32-1];
  string  tab_path;
  bit     use_table = 1'b0;           // the comparator reads case tab_case of the table
  integer tab_case = 0;

  function automatic string corner_of(input integer cs);
    case (cs / 2)
      0: return "tt";
      1: return "slow";
      default: return "fast";
    endcase
  endfunction

  function automatic string range_of(input integer cs);
    return (cs % 2 == 0) ? "high" : "low";
  endfunction

  // Window of the amplitude after calibration: the specification's amp_high and amp_low rows.
  function automatic real win_lo(input integer cs);
    return (cs % 2 == 0) ? 0.72 : 0.44;
  endfunction

  function automatic real win_hi(input integer cs);
    return (cs % 2 == 0) ? 0.88 : 0.56;
  endfunction

  // Case of a corner and range name, -1 if either is unknown.
  function automatic integer case_of(input string corner, input string range);
    integer cs;
    for (cs = 0; cs < N_CASE; cs++)
      if (corner == corner_of(cs) && range == range_of(cs)) return cs;
    return -1;
  endfunction

  function automatic bit is_digit(input byte c);
    return c >= "0" && c <= "9";
  endfunction

  // A decimal number: [+-] digits [. digits] [e [+-] digits], at least one mantissa digit, nothing after it.
  function automatic bit is_number(input string w);
    integer i, nd;
    i  = 0;
    nd = 0;
    if (i < w.len() && (w[i] == "+" || w[i] == "-")) i++;
    while (i < w.len() && is_digit(w[i])) begin
      i++;
      nd++;
    end
    if (i < w.len() && w[i] == ".") begin
      i++;
      while (i < w.len() && is_digit(w[i])) begin
        i++;
        nd++;
      end
    end
    if (nd == 0) return 0;
    if (i < w.len() && (w[i] == "e" || w[i] == "E")) begin
      i++;
      if (i < w.len() && (w[i] == "+" || w[i] == "-")) i++;
      nd = 0;
      while (i < w.len() && is_digit(w[i])) begin
        i++;
        nd++;
      end
      if (nd == 0) return 0;
    end
    return i == w.len();
  endfunction

  // A tail code 0..31 written in decimal.
  function automatic integer code_of(input string w);
    integer i, v;
    if (w.len() < 1 || w.len() > 2) return -1;
    v = 0;
    for (i = 0; i < w.len(); i++) begin
      if (!is_digit(w[i])) return -1;
      v = 10 * v + (w[i] - "0");
    end
    return v <= 31 ? v : -1;
  endfunction

  task automatic table_error(input string where, input string expected, input string got);
    $display("FAIL t=%0.1f ns [model table] %s: expected %s, got %s", $realtime, where, expected, got);
    $fatal(1, "model table unusable");
  endtask

  // Read the table into tab_thr and tab_amp; stops the run on a missing file, an unparsed line, a figure that is
  // not a number of volts, a repeated line, or a corner, range or code without its figure.
  task automatic read_table();
    integer fd, r, n, lineno, cs, c, i;
    string  line, w0, w1, w2, w3, w4, w5, where, got;
    real    v;
    if (!$value$plusargs("model_table=%s", tab_path))
      table_error("plusarg", "+model_table=PATH", "none");
    fd = $fopen(tab_path, "r");
    if (fd == 0) table_error(tab_path, "a readable table", "no such file");
    for (i = 0; i < N_CASE; i++) tab_thr_set[i] = 1'b0;
    for (i = 0; i < N_CASE * 32; i++) tab_amp_set[i] = 1'b0;
    lineno = 0;
    while (!$feof(fd)) begin
      r = $fgets(line, fd);
      if (r == 0) break;
      lineno++;
      where = $sformatf("%s:%0d", tab_path, lineno);
      w0 = "";
      n = $sscanf(line, "%s %s %s %s %s %s", w0, w1, w2, w3, w4, w5);
      if (n <= 0 || w0[0] == "#") continue;
      got = line;
      while (got.len() > 0 && (got[got.len()-1] == "\n" || got[got.len()-1] == "\r"))
        got = got.substr(0, got.len() - 2);
      got = {"'", got, "'"};
      if (w0 == "thr" && n == 4) begin
        cs = case_of(w1, w2);
        if (cs < 0) table_error(where, "corner tt|slow|fast and range high|low", got);
        if (!is_number(w3)) table_error(where, "a threshold in volts", got);
        void'($sscanf(w3, "%f", v));
        if (!(v > 0.0 && v <= V_MAX)) table_error(where, $sformatf("a threshold in (0, %0.1f] V", V_MAX), got);
        if (tab_thr_set[cs]) table_error(where, "one threshold for each corner and range", got);
        tab_thr[cs]     = v;
        tab_thr_set[cs] = 1'b1;
      end else if (w0 == "amp" && n == 5) begin
        cs = case_of(w1, w2);
        if (cs < 0) table_error(where, "corner tt|slow|fast and range high|low", got);
        c = code_of(w3);
        if (c < 0) table_error(where, "a code 0..31", got);
        if (!is_number(w4)) table_error(where, "an amplitude in volts", got);
        void'($sscanf(w4, "%f", v));
        if (!(v >= 0.0 && v <= V_MAX)) table_error(where, $sformatf("an amplitude in [0, %0.1f] V", V_MAX), got);
        if (tab_amp_set[cs * 32 + c]) table_error(where, "one amplitude for each corner, range and code", got);
        tab_amp[cs * 32 + c]     = v;
        tab_amp_set[cs * 32 + c] = 1'b1;
      end else begin
        table_error(where, "`thr CORNER RANGE V` or `amp CORNER RANGE CODE V`", got);
      end
    end
    $fclose(fd);
    for (cs = 0; cs < N_CASE; cs++) begin
      if (!tab_thr_set[cs])
        table_error(tab_path, $sformatf("a threshold for %s %s", corner_of(cs), range_of(cs)), "none");
      for (c = 0; c < 32; c++)
        if (!tab_amp_set[cs * 32 + c])
          table_error(tab_path, $sformatf("an amplitude for %s %s code %0d", corner_of(cs), range_of(cs), c), "none");
    end
  endtask

  // Result of a successive approximation on case cs of the table: MSB first, the trial bit is kept when the
  // trial's amplitude is not above the threshold.
  function automatic integer sar_result(input integer cs);
    integer b, r, t;
    r = 0;
    for (b = 4; b >= 0; b--) begin
      t = r | (1 << b);
      if (!(tab_amp[cs * 32 + t] > tab_thr[cs])) r = t;
    end
    return r;
  endfunction

  // CMP = 1: the amplitude at code c is above the threshold (table case, or the line AMP0_MV + ALSB_MV * code).
  function automatic bit above(input logic [4:0] c);
    if (use_table) return tab_amp[tab_case * 32 + c] > tab_thr[tab_case];
    return amp_mv(c) > thr_mv;
  endfunction

  always @(negedge clk) begin : comparator
    logic decision;
    decision = en && above(code);
    if (en && ($realtime - t_moved < T_SETTLE_NS)) decision = ~decision;  // unsettled envelope
    cmp <= #(T_DECIDE_NS) decision;
  end

  // ---- checking ------------------------------------------------------------------------------------
  integer n_checks = 0;
  integer n_fail = 0;
  string  scen = "start";
  bit     print_all = 1'b0;  // print every failure (model cases), not only the first ten

  task automatic check(input bit ok, input string what, input string expected, input string got);
    n_checks++;
    if (!ok) begin
      n_fail++;
      if (n_fail <= 10 || print_all)
        $display("FAIL t=%0.1f ns [%s] %s: expected %s, got %s", $realtime, scen, what, expected, got);
    end
  endtask

  function automatic string outs();
    return $sformatf("CODE %0d DONE %b", code, done);
  endfunction

  // Leave the flops as a search without an asynchronous reset could: EN synchronisers 1, 1, DONE 1, CODE 9, the last
  // trial's counters; 1 ns, forced and released.
  task automatic stale_flops();
    force u_dut.en_s1_q = 1'b1;
    force u_dut.en_s2_q = 1'b1;
    force u_dut.state_q = u_dut.S_DONE;
    force u_dut.code_x_q = 5'd9 ^ 5'd16;
    force u_dut.step_q = 3'd4;
    force u_dut.hold_q = 2'd2;
    #1;
    release u_dut.en_s1_q;
    release u_dut.en_s2_q;
    release u_dut.state_q;
    release u_dut.code_x_q;
    release u_dut.step_q;
    release u_dut.hold_q;
  endtask

  // The search's result on model case cs against its window, and its line for the runner (tag MODEL or POWERUP).
  task automatic result_in_window(input integer cs, input string tag);
    real a;
    bit  known;
    known = (^code !== 1'bx);
    a = known ? tab_amp[cs * 32 + code] : -1.0;
    check(known && a >= win_lo(cs) && a <= win_hi(cs), "amplitude at the result inside the window",
          $sformatf("%0.3f..%0.3f V", win_lo(cs), win_hi(cs)), $sformatf("%0.4f V at %s", a, outs()));
    $display("%s %s %s code=%0d amplitude_v=%0.4f threshold_v=%0.4f window_v=%0.3f..%0.3f", tag, corner_of(cs),
             range_of(cs), code, a, tab_thr[cs], win_lo(cs), win_hi(cs));
  endtask

  task automatic check_rest(input string what);
    check(code === 5'd16 && done === 1'b0, what, "CODE 16 DONE 0", outs());
  endtask

  // A search started at t0 (EN rise, RANGE or CAP change, or CLK start after EN rose while it was stopped) must
  // end on exp_code. Call at t0, returns once DONE is high (or the search overran).
  task automatic run_search(input integer exp_code, input real t0);
    logic [4:0] trial[0:4];
    logic [4:0] exp_mv[0:4];
    real        mv_t[0:7];
    logic [4:0] mv_c[0:7];
    integer     n_exp, n, i, b;
    logic [4:0] last;
    real        t_done;
    for (b = 4; b >= 0; b--) trial[4-b] = (exp_code & ~((1 << (b + 1)) - 1)) | (1 << b);
    for (i = 1; i <= 4; i++) exp_mv[i-1] = trial[i];
    n_exp = 4;
    if (trial[4] != exp_code) begin
      exp_mv[4] = exp_code;
      n_exp = 5;
    end
    for (i = 0; i <= 4; i++)
      check(2 * trial[i] >= exp_code, $sformatf("trial %0d not below half the result", i),
            $sformatf(">= %0d", (exp_code + 1) / 2), $sformatf("%0d", trial[i]));

    #(t0 + 2 * T_CLK + 1.0 - $realtime);
    check_rest("restart within two cycles of the start");

    n = 0;
    last = code;
    while (done !== 1'b1 && $realtime < t0 + 18 * T_CLK + 1.0) begin
      #1;
      if ((^{code, done}) === 1'bx) check(0, "outputs known during the search", "0/1", outs());
      if (code !== last) begin
        if (n < 8) begin
          mv_t[n] = $realtime;
          mv_c[n] = code;
        end
        n++;
        last = code;
      end
    end
    t_done = $realtime;
    check(done === 1'b1, "DONE within 17 cycles of the start", "DONE 1", outs());
    check(code === exp_code[4:0], "final code", $sformatf("CODE %0d", exp_code), outs());
    check(n == n_exp, "number of code moves in the search", $sformatf("%0d", n_exp), $sformatf("%0d", n));
    if (n == n_exp) begin
      for (i = 0; i < n_exp; i++)
        check(mv_c[i] === exp_mv[i], $sformatf("code after move %0d", i + 1), $sformatf("%0d", exp_mv[i]),
              $sformatf("%0d", mv_c[i]));
      check(mv_t[0] > t0 + 3 * T_CLK && mv_t[0] <= t0 + 5 * T_CLK + 1.0, "first trial held three cycles",
            $sformatf("move in (%0.1f, %0.1f] ns", t0 + 3 * T_CLK, t0 + 5 * T_CLK), $sformatf("%0.1f ns", mv_t[0]));
      for (i = 1; i < 4; i++)
        check(mv_t[i] - mv_t[i-1] > 3 * T_CLK - 1.5 && mv_t[i] - mv_t[i-1] < 3 * T_CLK + 1.5,
              $sformatf("trial %0d held three cycles", i), "300 ns", $sformatf("%0.1f ns", mv_t[i] - mv_t[i-1]));
      check(t_done - mv_t[3] > 3 * T_CLK - 1.5 && t_done - mv_t[3] < 3 * T_CLK + 1.5,
            "LSB trial held three cycles before DONE", "300 ns", $sformatf("%0.1f ns", t_done - mv_t[3]));
      if (n_exp == 5)
        check(mv_t[4] == t_done, "result and DONE on the same edge", $sformatf("%0.1f ns", t_done),
              $sformatf("%0.1f ns", mv_t[4]));
    end
  endtask

  // After DONE: the result and DONE hold for `cycles` cycles.
  task automatic hold_after(input integer cycles);
    logic [4:0] res;
    integer     i;
    res = code;
    for (i = 0; i < cycles; i++) begin
      @(posedge clk);
      #1;
      check(code === res && done === 1'b1, "result held after DONE", $sformatf("CODE %0d DONE 1", res), outs());
    end
  endtask

  // EN low for `width` ns starting now: CODE 16 and DONE 0 at once (asynchronous), held throughout.
  task automatic en_low_pulse(input real width);
    en = 1'b0;
    #0.5;
    check_rest("EN low: rest state at once");
    #(width - 0.5);
    check_rest("EN low: rest state held");
    en = 1'b1;
  endtask

  // Wait for a rising edge, then `phase` ns (a time between clock edges).
  task automatic after_edge(input real phase);
    @(posedge clk);
    #(phase);
  endtask

  function automatic integer imax(input integer a, input integer b);
    return a > b ? a : b;
  endfunction

  // Model case cs: EN low for three cycles with the case's range, EN up between edges, the search on the table,
  // then the amplitude at the result against the window.
  task automatic model_case(input integer cs);
    integer exp_code;
    real    t_start;
    scen     = $sformatf("model %s %s", corner_of(cs), range_of(cs));
    exp_code = sar_result(cs);
    after_edge(35.0);
    en        = 1'b0;
    use_table = 1'b1;
    tab_case  = cs;
    range_i   = (cs % 2 == 0);  // RANGE 1: high
    cap_i     = cs[2:0];
    repeat (3) @(posedge clk);
    #(12.0 + 13 * cs);
    check_rest("EN low before the search");
    en = 1'b1;
    t_start = $realtime;
    run_search(exp_code, t_start);
    result_in_window(cs, "MODEL");
    hold_after(2);
  endtask

  // Power-up with EN high on model case cs: the flops stale (as a power-up without reset could leave them: DONE 1,
  // code 9), POR_N low for three cycles with EN high, released between edges: CODE 16 and DONE 0 until the
  // search has run, then the search on the table and the amplitude at the result against the window.
  task automatic powerup_case(input integer cs);
    integer exp_code;
    real    t_start;
    scen     = $sformatf("power-up with EN high, model %s %s", corner_of(cs), range_of(cs));
    exp_code = sar_result(cs);
    after_edge(35.0);
    use_table = 1'b1;
    tab_case  = cs;
    range_i   = (cs % 2 == 0);
    cap_i     = cs[2:0];
    en        = 1'b1;
    stale_flops();
    #1 check(done === 1'b1 && code === 5'd9, "stale state set up", "CODE 9 DONE 1", outs());
    por_n = 1'b0;
    #0.5 check_rest("POR_N low with EN high: rest state at once");
    repeat (3) begin
      @(posedge clk);
      #1 check_rest("POR_N low with EN high: rest state held");
    end
    #(12.0 + 13 * cs);
    por_n   = 1'b1;
    t_start = $realtime;
    run_search(exp_code, t_start);
    result_in_window(cs, "POWERUP");
    hold_after(2);
  endtask

  // ---- cases ---------------------------------------------------------------------------------------
  integer k, k2, i;
  real    t0;

  initial begin
    read_table();
    range_i = 1'b1;
    cap_i   = 3'd3;
    cmp     = 1'b0;
    thr_mv  = thr_for(13);

    // Power-up with EN high: every flop unknown, POR_N low from 1 ns, released with EN high.
    scen = "power-up with EN high";
    #1 en = 1'b1;
    por_n = 1'b0;
    #1 check_rest("POR_N low at power-up with EN high, CLK stopped");
    clk_on = 1'b1;
    repeat (4) begin
      @(posedge clk);
      #1 check_rest("POR_N low with EN high, CLK running");
    end
    #(27.0);
    por_n = 1'b1;
    t0 = $realtime;
    run_search(13, t0);
    hold_after(3);

    scen = "start";
    thr_mv = thr_for(0);
    after_edge(31.0);
    en = 1'b0;                          // EN low
    #0.5 check_rest("EN falls: rest state at once");
    repeat (3) begin
      @(posedge clk);
      #1 check_rest("EN low, CLK running");
    end

    // Every final code, with RANGE and CAP set while EN is low, EN rising at different clock phases.
    for (k = -1; k <= 31; k++) begin
      scen    = $sformatf("final code %0d", imax(k, 0));
      thr_mv  = thr_for(k);
      range_i = k[0];
      cap_i   = k[3:1];
      after_edge(7.0 + ((k + 1) * 13) % 86);
      en = 1'b1;
      t0 = $realtime;
      run_search(imax(k, 0), t0);
      hold_after(4);
      after_edge(31.0);
      en = 1'b0;
      #0.5 check_rest("EN falls: rest state at once");
      repeat (2) begin
        @(posedge clk);
        #1 check_rest("EN low, CLK running");
      end
    end

    // RANGE moved mid-search (the threshold moves with it): fresh search on the new threshold.
    for (i = 0; i < 4; i++) begin
      k  = 5 + 7 * i;
      k2 = 27 - 6 * i;
      scen   = $sformatf("RANGE moved after %0d cycles of a search for %0d, new result %0d", 3 + 4 * i, k, k2);
      thr_mv = thr_for(k);
      after_edge(20.0);
      en = 1'b1;
      repeat (3 + 4 * i) @(posedge clk);
      #(11.0 + 17 * i);
      range_i = ~range_i;
      thr_mv  = thr_for(k2);
      t0 = $realtime;
      run_search(k2, t0);
      hold_after(2);
      after_edge(40.0);
      en_low_pulse(150.0);
      en = 1'b0;
    end

    // Each CAP bit moved mid-search.
    for (i = 0; i < 3; i++) begin
      k  = 30 - 9 * i;
      k2 = 1 + 10 * i;
      scen   = $sformatf("CAP%0d moved mid-search, new result %0d", i, k2);
      thr_mv = thr_for(k);
      after_edge(60.0);
      en = 1'b1;
      repeat (6 + 3 * i) @(posedge clk);
      #(23.0 + 21 * i);
      cap_i[i] = ~cap_i[i];
      thr_mv   = thr_for(k2);
      t0 = $realtime;
      run_search(k2, t0);
      after_edge(40.0);
      en = 1'b0;
      #200;
    end

    // RANGE, then each CAP bit, moved after DONE: DONE low within two cycles, fresh search.
    scen   = "RANGE and CAP moved after DONE";
    thr_mv = thr_for(12);
    after_edge(45.0);
    en = 1'b1;
    t0 = $realtime;
    run_search(12, t0);
    for (i = 0; i < 4; i++) begin
      k2   = 3 + 8 * i;
      scen = (i == 0) ? $sformatf("RANGE moved after DONE, new result %0d", k2)
                      : $sformatf("CAP%0d moved after DONE, new result %0d", i - 1, k2);
      hold_after(3);
      after_edge(9.0 + 25 * i);
      if (i == 0) range_i = ~range_i;
      else cap_i[i-1] = ~cap_i[i-1];
      thr_mv = thr_for(k2);
      t0 = $realtime;
      run_search(k2, t0);
    end
    after_edge(40.0);
    en = 1'b0;
    #200;

    // EN-low pulses between clock edges: mid-search (short and long) and after DONE.
    for (i = 0; i < 3; i++) begin
      k  = 19;
      k2 = 6 + 11 * i;
      scen   = $sformatf("EN-low pulse between edges (%0d), new result %0d", i, k2);
      thr_mv = thr_for(k);
      after_edge(30.0);
      en = 1'b1;
      if (i < 2) repeat (5 + 4 * i) @(posedge clk);
      else run_search(k, $realtime);
      #(10.0 + 20 * i);
      thr_mv = thr_for(k2);
      en_low_pulse(i == 0 ? 2.0 : 25.0);
      t0 = $realtime;
      run_search(k2, t0);
      after_edge(40.0);
      en = 1'b0;
      #200;
    end

    // CLK stopped after DONE, EN-low pulse while it is stopped: rest state, then a fresh search once CLK runs.
    scen   = "EN-low pulse with CLK stopped after DONE";
    thr_mv = thr_for(25);
    after_edge(30.0);
    en = 1'b1;
    run_search(25, $realtime);
    after_edge(60.0);                     // CLK is low from here
    clk_on = 1'b0;
    #300;
    check(done === 1'b1 && code === 5'd25, "result held with CLK stopped", "CODE 25 DONE 1", outs());
    thr_mv = thr_for(4);
    en_low_pulse(30.0);
    #400;
    check_rest("after the EN-low pulse, CLK still stopped");
    #33 clk_on = 1'b1;
    t0 = $realtime;
    run_search(4, t0);
    after_edge(40.0);
    en = 1'b0;
    #200;

    // Enable after CLK was stopped with the flops stale (EN synchronisers 1,1, DONE 1, an old code), as a
    // search without asynchronous reset would have left them: EN low then high with CLK stopped, then CLK.
    scen = "enable with CLK stopped beforehand, flops stale";
    after_edge(60.0);
    en = 1'b1;
    clk_on = 1'b0;
    #100;
    stale_flops();
    #1 check(code === 5'd9 && done === 1'b1, "stale state set up", "CODE 9 DONE 1", outs());
    thr_mv = thr_for(30);
    en_low_pulse(200.0);
    #500;
    check_rest("EN high, CLK still stopped");
    #17 clk_on = 1'b1;
    t0 = $realtime;
    run_search(30, t0);
    hold_after(3);

    // The model's amplitude against code at each corner and range.
    print_all = 1'b1;
    for (i = 0; i < N_CASE; i++) model_case(i);
    for (i = 0; i < N_CASE; i++) powerup_case(i);
    after_edge(40.0);
    en = 1'b0;

    if (n_fail == 0) $display("BENCH PASS checks=%0d", n_checks);
    else $display("BENCH FAIL failures=%0d checks=%0d", n_fail, n_checks);
    $finish;
  end

  // Watchdog: the cases take about 140 us.
  initial begin
    #1ms;
    $display("FAIL t=%0.1f ns [%s] watchdog: expected the cases to end, got no end", $realtime, scen);
    $display("BENCH FAIL failures=%0d checks=%0d", n_fail + 1, n_checks);
    $finish;
  end

endmodule
