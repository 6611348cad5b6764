// sar_gates_tb: rtl/sar.sv on the stimulus of benches/sar_gates.sp (pending item sar_gates), printing the
// same lines, "sample k trim C ready R" at k + 0.5 us, so that the two outputs can be compared with diff.
// The deck's CLKI rises about 0.992 + k us (its bench clock's 1 ns falling edge through the kit inverter;
// 1.005 + k us with the old 10 ns edge); the samples at k + 0.5 us lie mid-way either way;
// rst_n rises at 2.3 us; DATA falls and rises at the deck's PWL edges. Run by hand:
//   iverilog -g2012 -o RUN/sar_gates_tb.vvp -s sar_gates_tb rtl/sar.sv tb/sar_gates_tb.sv && vvp -n RUN/sar_gates_tb.vvp
`timescale 1ns / 1ps
module sar_gates_tb;
  logic clk = 1'b0, rst_n, cmp = 1'b1;  // rst_n unknown until 1 ns, then low (a falling edge)
  logic [3:0] trim;
  logic [15:0] tap;
  logic ready;
  sar dut (.clk, .rst_n, .cmp, .trim, .tap, .ready);

  initial begin
    #1005;
    forever begin
      clk = 1'b1;
      #500 clk = 1'b0;
      #500;
    end
  end
  initial begin
    #1;  // after every process has started (the deck's PGOOD is low from 0)
    rst_n = 1'b0;
    #2299 rst_n = 1'b1;  // 2.3 us
  end
  initial begin  // the deck's DATA edges, each at its midpoint (0.5 ns into the 1 ns edge)
    #6300.5 cmp = 1'b0;
    #6800 cmp = 1'b1;  // 13.1 us
    #16500 cmp = 1'b0;  // 29.6 us
    #3000 cmp = 1'b1;  // 32.6 us
    #2800 cmp = 1'b0;  // 35.4 us
    #5900 cmp = 1'b1;  // 41.3 us
    #2400 cmp = 1'b0;  // 43.7 us
  end
  initial begin
    for (int k = 0; k < 46; k++) begin
      #((k == 0) ? 500 : 1000);
      $display("sample %0d trim %0d ready %0d", k, trim, ready);
    end
    $finish;
  end
endmodule
