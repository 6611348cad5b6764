// sar: Suwave's power-up trim search for the envelope demodulator (demod_core).
//
// Runs once, after power good, under an unmodulated carrier:
//   1. resets to code 8 (TAP8) while rst_n (PGOOD) is low, and holds it for WAIT clocks after the release,
//      so that VAVE (the peak-detector output, released from below at PGOOD) has settled: WAIT is at least
//      five of its acquisition time constants;
//   2. a binary search, MSB first, for the largest code that reads data (cmp = DATA = 0): higher codes raise
//      the inverter's L rail and its trip, so a high code reads idle (DATA = 1) and a trial that reads idle
//      clears its bit. DATA is asynchronous to clk; it passes a 2-flop synchroniser, so each trial takes
//      three clocks (set the code, DATA settles and is sampled, the sample is resampled and decided);
//   3. settles one code to the idle side of the boundary: the final code is one above the lowest code that
//      reads idle (largest data code + 2), saturating at 15 and never wrapping. Where no trial read data,
//      code 0 was never tried, so the lowest code reading idle is 0 or 1: the final code is 2, which keeps
//      at least one code of margin on the idle side either way.
//   READY rises with the final code, which is held until reset. Reset to READY: 2 + WAIT + 12 clocks.
`timescale 1ns / 1ps
module sar #(
    parameter int unsigned WAIT = 24  // clocks at 1 MHz after the reset release, before the first trial
) (
    input  logic        clk,
    input  logic        rst_n,  // PGOOD: asserts asynchronously, released through a 2-flop synchroniser
    input  logic        cmp,    // DATA: 1 = idle (trip above VAVE), 0 = data; asynchronous to clk
    output logic [ 3:0] trim,
    output logic [15:0] tap,    // one-hot: tap[trim] = 1
    output logic        ready
);
  localparam logic [3:0] RESET_CODE = 4'b1000;

  // reset release synchroniser
  logic [1:0] rsync;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rsync <= 2'b00;
    else rsync <= {rsync[0], 1'b1};
  logic srst_n;
  assign srst_n = rsync[1];

  // DATA synchroniser
  logic [1:0] csync;
  always_ff @(posedge clk or negedge srst_n)
    if (!srst_n) csync <= 2'b11;
    else csync <= {csync[0], cmp};
  logic idle;
  assign idle = csync[1];

  typedef enum logic [1:0] {
    S_WAIT,
    S_TRIAL,
    S_DONE
  } state_t;
  state_t       state;
  logic   [4:0] count;  // WAIT clocks, then the three clocks of a trial
  logic   [1:0] bitn;  // bit under trial
  logic   [3:0] code;
  logic         seen_data;  // some trial read data

  // decision on the bit under trial, and the code after the last trial
  logic [3:0] onehot_bit, kept, final_code;
  logic seen_after;
  assign onehot_bit = 4'b0001 << bitn;
  assign kept       = idle ? (code & ~onehot_bit) : code;
  assign seen_after = seen_data | ~idle;
  always_comb begin
    if (!seen_after) final_code = 4'd2;
    else if (kept >= 4'd13) final_code = 4'd15;
    else final_code = kept + 4'd2;
  end

  always_ff @(posedge clk or negedge srst_n) begin
    if (!srst_n) begin
      state     <= S_WAIT;
      count     <= '0;
      bitn      <= 2'd3;
      code      <= RESET_CODE;
      seen_data <= 1'b0;
      ready     <= 1'b0;
    end else begin
      unique case (state)
        S_WAIT: begin
          if (count == 5'(WAIT - 1)) begin
            state <= S_TRIAL;
            count <= '0;
          end else count <= count + 5'd1;
        end
        S_TRIAL: begin
          if (count != 5'd2) count <= count + 5'd1;
          else begin
            count     <= '0;
            seen_data <= seen_after;
            if (bitn == 2'd0) begin
              code  <= final_code;
              state <= S_DONE;
              ready <= 1'b1;
            end else begin
              code <= kept | (onehot_bit >> 1);
              bitn <= bitn - 2'd1;
            end
          end
        end
        default: ;  // S_DONE: hold the code until reset
      endcase
    end
  end

  assign trim = code;
  assign tap  = 16'b1 << code;
endmodule
