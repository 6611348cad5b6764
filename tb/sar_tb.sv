// sar_tb: the self-checking bench of rtl/sar.sv, Suwave's power-up trim search (row logic_bench).
//
// Around the logic sits a behavioural model of the demodulator's trip as the logic sees it: at a boundary B
// (the lowest code that reads idle under an unmodulated carrier) DATA (cmp) is 0 (data) at every code below
// B and 1 (idle) at B and above. DATA is asynchronous to clk: it follows each code change after the
// inverter's delay (the case's delay_ns: about 230 ns at typical; 1 ns and 400 ns as short and long ones;
// 900 ns as the margin, just under the clock after the change, where the synchroniser takes its sample).
// The cases are lines of tests/cases/sar_cases.txt (its header gives the fields), passed as +cases=FILE.
//
// Each case: rst_n asserted at a random phase of clk (the case's seed), held three clocks, released at a
// random phase; an optional second reset (during WAIT, the search, or after READY); READY after exactly
// 2 + WAIT + 12 rising edges of clk from the release, and within the plan's 40; the final code; then
// HOLD_CLOCKS clocks of DATA toggling at random (data arriving) while READY, TRIM and TAP must hold.
// On every falling edge while a case runs: no output bit unknown, and TAP one-hot equal to 1 << TRIM.
//
// The final code (rtl/sar.sv's header): the largest code that read data plus 2, saturating at 15; 2 when no
// trial read data. For a boundary b that the readings agree with, that is rule(b) below: 2 for b <= 1
// (code 0 is never tried), b + 1 for 2 <= b <= 14, 15 for b >= 14. It is checked two ways: against
// rule(B) from the case, and against the rule applied to what the logic was shown (the bench samples
// TRIM and DATA on each rising edge, as the synchroniser does), which also shows that nothing wraps: the
// final code is never below a code that read data.
//
// DR4 (design-review.md) asks for "CMP stuck at 1 and at 0" to "end at 15 and 0 without wrapping": cases
// no_data (cmp stuck at 1, idle) and all_data (stuck at 0) end at 2 and 15 by the RTL's rule; the case
// list's header says why 2 and not 0.
//
// Prints one line per failed check ("FAIL case: what") and at the end exactly "failures = N". A case line
// that does not parse, a case list that is missing or empty, counts as a failure and ends the run through
// $fatal, so that benches/logic.sh exits non-zero.
`timescale 1ns / 1ps
module sar_tb;
  localparam int TCLK_NS = 1000;  // the bench clock, 1 MHz (architecture.md, Clock)
  localparam int MAX_CYCLES = 40;  // the plan's bound, reset release to READY at 1 MHz
  localparam int HOLD_CLOCKS = 200;  // clocks checked after READY while DATA toggles
  localparam int TIMEOUT = 100;  // clocks from a release without READY before the case fails
  localparam int EDGE_GUARD_NS = 20;  // random phases keep this far from either clock edge

  localparam int M_FIXED = 0, M_MOVE = 1, M_STUCK0 = 2, M_STUCK1 = 3;

  logic clk = 1'b0, rst_n = 1'b1, cmp = 1'b1;
  logic [3:0] trim;
  logic [15:0] tap;
  logic ready;

  sar dut (
      .clk,
      .rst_n,
      .cmp,
      .trim,
      .tap,
      .ready
  );

  // the logic's own WAIT (its default, as the product builds it), read at the start of the run
  int WAIT;
  int READY_CYCLES;  // rtl/sar.sv's header: 2 (reset synchroniser) + WAIT + 12 (four trials of three clocks)

  always #(TCLK_NS / 2) clk = ~clk;

  // ---- the case and the bench's state ----
  string  cname;
  int     mode;
  int     bnd;  // boundary B, 0..16
  int     delay_ns;
  integer rng;  // the case's generator ($random), seeded from the case's seed
  bit     data_on;  // after READY: DATA toggles at random, whatever the code
  bit     running;  // a case is running: the falling-edge checks are on
  bit     holding;  // READY reached: TRIM, TAP and READY must not move
  int     failures = 0;
  int     checks = 0;
  int     ncases = 0;
  bit     input_error = 0;

  // what the logic was shown since the last reset: (code, DATA) at each rising edge before READY
  bit     any_data;
  int     max_data;  // largest code that read data, -1 when none
  int     min_idle;  // lowest code that read idle, 16 when none

  // checks on every clock and on every change, each counted once a case (with its first occurrence)
  bit     bad_unknown, bad_tap, bad_hold;
  string  first_unknown, first_tap, first_hold;

  task automatic verify(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s: %s", cname, what);
    end
  endtask

  function automatic int rule(input int b);
    if (b <= 1) return 2;
    else if (b >= 14) return 15;
    else return b + 1;
  endfunction

  // ---- the demodulator's trip, as the logic sees it ----
  // each code change picks the boundary (B; B or B + 1 at random for a moving boundary) and sets DATA after
  // the delay (a transport delay: every change lands, in order). A case's start calls it too, since a new
  // case may begin at the code where the last one ended (reset code 8), with DATA left by the data after READY.
  // (Unknowns are tested as (^v) === 1'bx throughout: Icarus 13's $isunknown gives 1 for a concatenation
  // of known bits.)
  task automatic trip_update();
    int b;
    logic level;
    b = bnd;
    if (mode == M_MOVE && ($random(rng) & 1)) b = bnd + 1;
    if (mode == M_STUCK0) level = 1'b0;
    else if (mode == M_STUCK1) level = 1'b1;
    else if ((^trim) === 1'bx) level = 1'b1;
    else level = (int'(trim) >= b);
    cmp <= #(delay_ns) level;
  endtask
  always @(trim) if (!data_on) trip_update();

  // what the synchroniser samples, on each rising edge of clk while the search runs
  always @(posedge clk)
    if (running && rst_n && !ready && (^trim) !== 1'bx) begin
      if (cmp === 1'b0) begin
        any_data = 1'b1;
        if (int'(trim) > max_data) max_data = int'(trim);
      end else if (cmp === 1'b1) begin
        if (int'(trim) < min_idle) min_idle = int'(trim);
      end
    end

  // every falling edge while a case runs: outputs known, TAP one-hot and equal to 1 << TRIM
  always @(negedge clk)
    if (running) begin
      if ((^{trim, tap, ready}) === 1'bx && !bad_unknown) begin
        bad_unknown   = 1'b1;
        first_unknown = $sformatf("at %0d ns trim %b tap %b ready %b", $time, trim, tap, ready);
      end
      if ((tap !== (16'b1 << trim) || $countones(tap) != 1) && !bad_tap) begin
        bad_tap   = 1'b1;
        first_tap = $sformatf("at %0d ns trim %0d tap %b", $time, trim, tap);
      end
    end

  // after READY, any change of TRIM, TAP or READY is a failure (not only one seen at a falling edge)
  always @(trim or tap or ready)
    if (holding && !bad_hold) begin
      bad_hold   = 1'b1;
      first_hold = $sformatf("at %0d ns trim %0d tap %b ready %b", $time, trim, tap, ready);
    end

  // a random time inside the clock's low or high half, EDGE_GUARD_NS away from both edges
  function automatic int phase_ns();
    return EDGE_GUARD_NS + ($unsigned($random(rng)) % (TCLK_NS / 2 - 2 * EDGE_GUARD_NS));
  endfunction

  // rst_n asserted at a random phase of clk, asynchronously: the reset values within 1 ns, before any
  // clock edge, then on each falling edge of the three clocks that it is held
  task automatic assert_reset(input string when);
    @(posedge clk);
    if ($unsigned($random(rng)) % 2) @(negedge clk);
    #(phase_ns());
    holding  = 1'b0;
    rst_n    = 1'b0;
    any_data = 1'b0;
    max_data = -1;
    min_idle = 16;
    #1;
    verify(trim === 4'd8 && tap === 16'h0100 && ready === 1'b0,
           $sformatf("%s: 1 ns after rst_n fell: trim %0d tap %b ready %b, expected 8, TAP8, 0", when, trim, tap,
                     ready));
    repeat (3) begin
      @(negedge clk);
      verify(trim === 4'd8 && tap === 16'h0100 && ready === 1'b0,
             $sformatf("%s: during reset at %0d ns: trim %0d tap %b ready %b, expected 8, TAP8, 0", when, $time,
                       trim, tap, ready));
    end
  endtask

  task automatic release_reset();
    @(posedge clk);
    if ($unsigned($random(rng)) % 2) @(negedge clk);
    #(phase_ns());
    rst_n = 1'b1;
  endtask

  // rising edges of clk from the release until READY is seen 1 ns after one (stop after stop_at, if > 0);
  // returns the count, or -1 if READY did not rise within TIMEOUT
  task automatic count_to_ready(input int stop_at, output int cycles);
    cycles = 0;
    forever begin
      @(posedge clk);
      cycles++;
      #1;
      if (ready === 1'b1) return;
      if (stop_at > 0 && cycles == stop_at) return;
      if (cycles >= TIMEOUT) begin
        cycles = -1;
        return;
      end
    end
  endtask

  // READY's cycle count and the final code of one search
  task automatic check_search(input string which, input int cycles);
    int f, allowed_lo, allowed_hi, from_reads;
    string msg;
    verify(cycles >= 0, $sformatf("%s: READY did not rise within %0d clocks of the release", which, TIMEOUT));
    if (cycles < 0) return;
    verify(cycles == READY_CYCLES, $sformatf("%s: READY after %0d rising edges, expected 2 + WAIT + 12 = %0d",
                                             which, cycles, READY_CYCLES));
    verify(cycles <= MAX_CYCLES, $sformatf("%s: READY after %0d clocks, over the plan's %0d", which, cycles,
                                           MAX_CYCLES));
    f = int'(trim);
    $display("case %s: %s: READY after %0d clocks, final code %0d (largest data code read %0d)", cname, which,
             cycles, f, max_data);
    // from the case: a fixed boundary gives rule(B); a boundary that moves between B and B + 1 from one
    // trial to the next gives rule(B) or rule(B + 1). Why no other code: each trial sets a code never tried
    // before in this search, a code below B always reads data, one above B always reads idle, and only code B
    // can read either; so the readings agree with boundary B (code B read idle, or was not tried) or B + 1
    // (code B read data), and the final code is the rule's for that boundary.
    case (mode)
      M_STUCK0: begin
        allowed_lo = 15;
        allowed_hi = 15;
      end
      M_STUCK1: begin
        allowed_lo = 2;
        allowed_hi = 2;
      end
      M_MOVE: begin
        allowed_lo = rule(bnd);
        allowed_hi = rule(bnd + 1);
      end
      default: begin
        allowed_lo = rule(bnd);
        allowed_hi = rule(bnd);
      end
    endcase
    // (the message is built by if, not by ?: between two strings, which Icarus 13 turns into an empty one)
    if (allowed_hi == allowed_lo) msg = $sformatf("%s: final code %0d, expected %0d", which, f, allowed_lo);
    else msg = $sformatf("%s: final code %0d, expected %0d or %0d", which, f, allowed_lo, allowed_hi);
    verify((^trim) !== 1'bx && (f == allowed_lo || f == allowed_hi), msg);
    // from what the logic was shown: the documented rule on the largest code that read data
    from_reads = any_data ? (max_data + 2 > 15 ? 15 : max_data + 2) : 2;
    verify(f == from_reads, $sformatf("%s: final code %0d, the rule on the codes read gives %0d (largest data code %0d)",
                                      which, f, from_reads, max_data));
    // nothing wraps: the final code is never below a code that read data; and where some code read data and
    // some read idle, it is one above the lowest code that read idle (the header's words), at most 15
    verify(!any_data || f >= max_data, $sformatf("%s: final code %0d below the data code %0d (a wrap)", which, f,
                                                max_data));
    verify(!any_data || min_idle == 16 || f == (min_idle + 1 > 15 ? 15 : min_idle + 1),
           $sformatf("%s: final code %0d, not one above the lowest idle code %0d", which, f, min_idle));
    verify(ready === 1'b1 && tap === (16'b1 << trim), $sformatf("%s: at READY trim %0d tap %b ready %b", which, trim,
                                                                tap, ready));
  endtask

  // after READY: HOLD_CLOCKS clocks of DATA toggling at random gaps (150 ns to 2.1 us), asynchronous to clk
  task automatic hold_with_data(input string which);
    logic [3:0] f;
    time t_end;
    f        = trim;
    data_on  = 1'b1;
    holding  = 1'b1;
    t_end    = $time + HOLD_CLOCKS * TCLK_NS;
    fork
      while ($time < t_end) begin
        #(150 + $unsigned($random(rng)) % 1950);
        cmp = ~cmp;
      end
      repeat (HOLD_CLOCKS) begin
        @(negedge clk);
        if ((ready !== 1'b1 || trim !== f) && !bad_hold) begin
          bad_hold   = 1'b1;
          first_hold = $sformatf("at %0d ns trim %0d ready %b", $time, trim, ready);
        end
      end
    join
    holding = 1'b0;
    verify(!bad_hold, $sformatf("%s: TRIM, TAP or READY moved in %0d clocks after READY with data arriving (%s)",
                                which, HOLD_CLOCKS, first_hold));
    data_on = 1'b0;
  endtask

  // one case: reset, release, an optional second reset reset_at clocks after the release, the search, the hold
  task automatic run_case(input int m, input int b, input int d, input int seed, input int reset_at);
    int cycles;
    mode     = m;
    bnd      = b;
    delay_ns = d;
    rng      = seed;
    data_on  = 1'b0;
    bad_unknown = 0;
    bad_tap  = 0;
    bad_hold = 0;
    first_unknown = "";
    first_tap = "";
    first_hold = "";
    ncases++;
    trip_update();
    assert_reset("first reset");
    running = 1'b1;  // from the first reset on, every output must be known
    release_reset();
    if (reset_at > 0) begin
      count_to_ready(reset_at, cycles);
      if (ready === 1'b1) begin
        // the second reset comes after READY: judge the first search, hold until reset_at
        check_search("search before the second reset", cycles);
        holding = 1'b1;
        while (cycles < reset_at) begin
          @(posedge clk);
          cycles++;
        end
        holding = 1'b0;
        verify(!bad_hold, $sformatf("TRIM, TAP or READY moved between READY and the second reset (%s)", first_hold));
        assert_reset("second reset, after READY");
      end else if (cycles < 0) begin
        check_search("search before the second reset", cycles);
      end else begin
        verify(cycles < READY_CYCLES,
               $sformatf("the second reset came at clock %0d, not before READY", cycles));
        if (cycles <= 2 + WAIT) assert_reset("second reset, during WAIT");
        else assert_reset("second reset, during the search");
      end
      release_reset();
    end
    count_to_ready(0, cycles);
    check_search("search", cycles);
    if (cycles >= 0) hold_with_data("search");
    running = 1'b0;
    verify(!bad_unknown, $sformatf("an output unknown at a falling edge (%s)", first_unknown));
    verify(!bad_tap, $sformatf("TAP not one-hot equal to 1 << TRIM at a falling edge (%s)", first_tap));
  endtask

  // ---- the case list ----
  function automatic bit is_uint(input string x);
    if (x.len() == 0 || x.len() > 9) return 0;
    for (int i = 0; i < x.len(); i++) if (x[i] < "0" || x[i] > "9") return 0;
    return 1;
  endfunction

  function automatic bit is_blank_or_comment(input string s);
    for (int i = 0; i < s.len(); i++) begin
      if (s[i] == "#") return 1;
      if (s[i] != " " && s[i] != "\t" && s[i] != "\n" && s[i] != "\r") return 0;
    end
    return 1;
  endfunction

  task automatic case_error(input int lineno, input string what);
    cname = $sformatf("cases line %0d", lineno);
    verify(0, what);
    input_error = 1'b1;
  endtask

  initial begin
    string path, line, f_name, f_mode, f_b, f_d, f_seed, f_reset, f_extra;
    integer fd, n, lineno, m, b, d, seed, reset_at;
    WAIT = dut.WAIT;
    READY_CYCLES = 2 + WAIT + 12;
    if (!$value$plusargs("cases=%s", path)) path = "tests/cases/sar_cases.txt";
    fd = $fopen(path, "r");
    if (fd == 0) begin
      case_error(0, $sformatf("cannot open the case list %s", path));
    end else begin
      lineno = 0;
      while ($fgets(line, fd) > 0) begin
        lineno++;
        while (line.len() > 0 && (line[line.len()-1] == "\n" || line[line.len()-1] == "\r"))
          line = line.substr(0, line.len() - 2);
        if (is_blank_or_comment(line)) continue;
        f_extra = "";
        n = $sscanf(line, "%s %s %s %s %s %s %s", f_name, f_mode, f_b, f_d, f_seed, f_reset, f_extra);
        if (n != 6 || !is_uint(f_b) || !is_uint(f_d) || !is_uint(f_seed) || !is_uint(f_reset)) begin
          case_error(lineno, $sformatf("unparsed line (6 fields: name mode boundary delay_ns seed reset_clk): %s",
                                       line));
          continue;
        end
        b = f_b.atoi();
        d = f_d.atoi();
        seed = f_seed.atoi();
        reset_at = f_reset.atoi();
        if (f_mode == "fixed") m = M_FIXED;
        else if (f_mode == "move") m = M_MOVE;
        else if (f_mode == "stuck0") m = M_STUCK0;
        else if (f_mode == "stuck1") m = M_STUCK1;
        else begin
          case_error(lineno, $sformatf("unknown mode %s", f_mode));
          continue;
        end
        if (b > 16 || (m == M_MOVE && b > 15) || d < 1 || d >= TCLK_NS - EDGE_GUARD_NS || seed < 1) begin
          case_error(lineno, $sformatf("out of range (boundary 0..16, 0..15 to move; delay 1..%0d ns; seed >= 1): %s",
                                       TCLK_NS - EDGE_GUARD_NS - 1, line));
          continue;
        end
        cname = f_name;
        run_case(m, b, d, seed, reset_at);
      end
      $fclose(fd);
      if (ncases == 0) case_error(lineno, $sformatf("no case in %s", path));
    end
    $display("sar_tb: %0d cases, %0d checks, WAIT %0d, READY after %0d clocks", ncases, checks, WAIT, READY_CYCLES);
    $display("failures = %0d", failures);
    if (input_error) $fatal(1, "sar_tb: the case list could not be read in full");
    $finish;
  end
endmodule
