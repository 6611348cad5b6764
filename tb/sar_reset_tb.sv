// sar_reset_tb: the reset test of rtl/sar.sv, Suwave's power-up trim search (row logic_reset).
//
// Each instance of sar_reset_run below starts from power-up with every register of the logic unknown (no
// initial values anywhere: Icarus starts them at x) and its inputs unknown, then asserts rst_n (PGOOD low)
// asynchronously, holds it, releases it, and lets the search run to READY and HOLD_CLOCKS clocks beyond.
// From 1 ns after rst_n falls to the end, every output bit (trim, tap, ready: 21 bits) that is x or z is
// counted, at each SAMPLE_NS step (off the clock's edges), 1 ns after each clock edge, and at each change of
// an output. The kinds:
//   0  rst_n low from power-up (1 ns in, once every process has started), clock running
//   1  rst_n unknown at power-up, clock running; rst_n falls at a random phase of clk (four seeds: 1-4)
//   5  clock stopped low from power-up: rst_n falls, is held and released with no clock edge at all, and
//      the clock starts after the release
//   6  as 5 with the clock stopped high
//   7  clock running; rst_n falls at a random phase, the clock stops one clock later and starts again
//      while rst_n is still low
// Prints one line per instance and at the end exactly "unknown_outputs = N". An instance that does not
// reach READY within TIMEOUT clocks of the release could not test what follows: the run then ends through
// $fatal after the figure, so that benches/logic.sh exits non-zero.
// (Unknowns are tested bit by bit: Icarus 13's $isunknown gives 1 for a concatenation of known bits.)
`timescale 1ns / 1ps

module sar_reset_run #(
    parameter int KIND = 0,
    parameter int SEED = 1
) (
    output bit done,  // this instance's test is over
    output bit complete,  // it reached READY and held it for HOLD_CLOCKS clocks
    output int unknown,  // unknown output bits counted
    output int samples  // samples taken
);
  localparam int TCLK_NS = 1000;  // the bench clock, 1 MHz
  localparam int SAMPLE_NS = 50;  // sample step in the window, 7 ns off the 500 ns grid of clock edges
  localparam int HOLD_CLOCKS = 50;  // clocks after READY still counted
  localparam int TIMEOUT = 100;  // clocks of a running clock after the release without READY: incomplete

  logic clk, rst_n, cmp;  // no initial values: unknown at power-up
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

  integer rng = SEED;
  bit clk_run = 1'b0;
  bit window = 1'b0;
  int bnd;  // the demodulator's boundary: DATA = 0 below it, 1 at and above it
  initial bnd = $unsigned($random(rng)) % 17;

  // the clock: toggles on a 500 ns grid while clk_run, else holds the level the stimulus gave it
  always #(TCLK_NS / 2) if (clk_run) clk = ~clk;

  // DATA follows each code change after the inverter's typical delay; idle while the code is unknown
  always @(trim) cmp <= #230 ((^trim) === 1'bx) ? 1'b1 : (int'(trim) >= bnd);

  // the counting
  function automatic int unknown_bits(input logic [20:0] v);
    int n = 0;
    for (int i = 0; i < 21; i++) if (v[i] !== 1'b0 && v[i] !== 1'b1) n++;
    return n;
  endfunction
  task automatic sample();
    samples++;
    unknown += unknown_bits({trim, tap, ready});
  endtask
  initial begin
    unknown = 0;
    samples = 0;
    #7;
    forever begin
      if (window) sample();
      #(SAMPLE_NS);
    end
  end
  always @(posedge clk or negedge clk) if (window) #1 sample();
  always @(trim or tap or ready) if (window) sample();

  // a random wait of 20..480 ns, then: a random phase of clk when it starts at an edge
  function automatic int phase_ns();
    return 20 + ($unsigned($random(rng)) % 461);
  endfunction

  task automatic open_window();
    #1 window = 1'b1;
  endtask

  task automatic to_ready_and_hold();
    int n;
    n = 0;
    while (ready !== 1'b1 && n < TIMEOUT) begin
      @(posedge clk);
      n++;
      #2;
    end
    if (ready === 1'b1) begin
      repeat (HOLD_CLOCKS) @(posedge clk);
      #2 complete = 1'b1;
    end else $display("sar_reset_tb: kind %0d seed %0d: READY did not rise within %0d clocks", KIND, SEED, TIMEOUT);
  endtask

  initial begin
    complete = 1'b0;
    done = 1'b0;
    case (KIND)
      0: begin
        clk = 1'b0;
        clk_run = 1'b1;
        #1 rst_n = 1'b0;
        open_window();
        repeat (3 + $unsigned($random(rng)) % 3) @(posedge clk);
        #(phase_ns()) rst_n = 1'b1;
      end
      1: begin
        clk = 1'b0;
        clk_run = 1'b1;
        repeat (2 + $unsigned($random(rng)) % 4) @(posedge clk);
        if ($unsigned($random(rng)) % 2) @(negedge clk);
        #(phase_ns()) rst_n = 1'b0;
        open_window();
        repeat (3 + $unsigned($random(rng)) % 3) @(posedge clk);
        #(phase_ns()) rst_n = 1'b1;
      end
      5, 6: begin
        clk = (KIND == 6);
        #(1000 + $unsigned($random(rng)) % 2000) rst_n = 1'b0;
        open_window();
        #(3000 + $unsigned($random(rng)) % 1000) rst_n = 1'b1;
        #(1000 + $unsigned($random(rng)) % 2000) clk_run = 1'b1;
      end
      7: begin
        clk = 1'b0;
        clk_run = 1'b1;
        repeat (2 + $unsigned($random(rng)) % 4) @(posedge clk);
        #(phase_ns()) rst_n = 1'b0;
        open_window();
        @(posedge clk);
        #(phase_ns()) clk_run = 1'b0;  // stopped at its present level
        #(3000 + $unsigned($random(rng)) % 1000) clk_run = 1'b1;
        repeat (2) @(posedge clk);
        #(phase_ns()) rst_n = 1'b1;
      end
      default: $fatal(1, "sar_reset_tb: unknown kind %0d", KIND);
    endcase
    to_ready_and_hold();
    window = 1'b0;
    if (complete)
      $display("sar_reset_tb: kind %0d seed %0d: boundary %0d, %0d samples, %0d unknown output bits, final code %0d",
               KIND, SEED, bnd, samples, unknown, trim);
    else
      $display("sar_reset_tb: kind %0d seed %0d: boundary %0d, %0d samples, %0d unknown output bits, incomplete",
               KIND, SEED, bnd, samples, unknown);
    done = 1'b1;
  end
endmodule

module sar_reset_tb;
  localparam int N = 8;
  // the instances' kinds and fixed seeds, as 8-bit fields from the left
  localparam bit [8*N-1:0] KINDS = {8'd0, 8'd1, 8'd1, 8'd1, 8'd1, 8'd5, 8'd6, 8'd7};
  localparam bit [8*N-1:0] SEEDS = {8'd11, 8'd23, 8'd37, 8'd41, 8'd53, 8'd67, 8'd71, 8'd83};

  bit [N-1:0] done, complete;
  int unknown[N], samples[N];

  for (genvar k = 0; k < N; k++) begin : run
    sar_reset_run #(
        .KIND(int'(KINDS[8*(N-1-k)+:8])),
        .SEED(int'(SEEDS[8*(N-1-k)+:8]))
    ) u (
        .done(done[k]),
        .complete(complete[k]),
        .unknown(unknown[k]),
        .samples(samples[k])
    );
  end

  initial begin
    int total, nsamples;
    fork
      wait (&done);
      #(2_000_000) $fatal(1, "sar_reset_tb: not every instance finished within 2 ms");
    join_any
    total = 0;
    nsamples = 0;
    for (int k = 0; k < N; k++) begin
      total += unknown[k];
      nsamples += samples[k];
    end
    $display("sar_reset_tb: %0d instances, %0d samples", N, nsamples);
    $display("unknown_outputs = %0d", total);
    if (!(&complete)) $fatal(1, "sar_reset_tb: an instance did not reach READY: the reset test is incomplete");
    $finish;
  end
endmodule
