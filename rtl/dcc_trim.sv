`timescale 1ns/1ps
// dcc_trim: duty trim of the corrector (the design review, R5). Chopping each decision of one
// successive approximation does not cancel the detector's offset, so: two full passes, pass 0
// with dcd_chop = 0 and pass 1 with dcd_chop = 1, each decision de-chopped by XOR, and the
// rounded mean of the two codes loaded (the offset moves the two passes in opposite directions).
// Per bit, 6 down to 0: set it in the trial, drive trim = trial, wait T_STEP = 96 cycles
// (384 ns, over 7 time constants of the detector's 42 ns averager), then decide: d = dcd_out
// XOR dcd_chop; d = 1 (duty above 50 %) clears the bit.
// dcd_clk = refclk/4 during the passes (high while tmr[1] = 0), low otherwise. Its last rising
// edge in a step starts tmr = 92; the synchroniser's first flop samples dcd_out at the start of
// tmr = 94 (8 ns later), so the decision taken at the end of tmr = 95 is the comparator's answer
// to its last clock edge (its SR latch holds the answer while the clock is low).
// trim_fail: a pass ended at an end code (0 or 127): the corrector's range is used up.
// Codes: trim 64 (about 50 %), pass codes 0 after reset and at clear; an aborted trim (run
// falls before the end: lock lost, or the sequence stopped) puts trim back to 64.
// Two processes (next values, then one flop assignment each), so no output ever takes two values
// within one edge.
module dcc_trim (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       run,       // the sequence is in TRIM
  input  logic       clear,     // a new start: codes back to their reset values
  input  logic       dcd_out,   // asynchronous to refclk
  output logic [6:0] trim,
  output logic [6:0] c0,        // pass-0 code
  output logic [6:0] c1,        // pass-1 code
  output logic       dcd_clk,
  output logic       dcd_chop,
  output logic       done,      // one-cycle pulse at the end (trim loaded)
  output logic       fail       // with done: a pass ended at an end code
);
  localparam logic [6:0] T_STEP = 7'd96;
  localparam logic [6:0] MID    = 7'd64;

  logic       dcd_s;
  logic       active,   active_nx;
  logic [2:0] bitn,     bitn_nx;    // the bit under decision
  logic [6:0] tmr,      tmr_nx;
  logic [6:0] trim_nx,  c0_nx, c1_nx;
  logic       clk_nx,   chop_nx, done_nx, fail_nx;
  logic [6:0] decided;              // trial after this step's decision
  logic [6:0] tmr_inc;
  logic       clk_4;
  logic [6:0] mean;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [7:0] sum;                  // sum[0] is the half the rounding drops
  /* verilator lint_on UNUSEDSIGNAL */

  // crossing: dcd_out (the detector's SR latch, clocked by dcd_clk) into refclk, two-flop
  // synchroniser
  sync2 #(.W(1)) u_dcd_sync (.clk(clk), .rst_n(rst_n), .d(dcd_out), .q(dcd_s));

  always_comb begin
    decided = trim;                                        // trim is the trial during a pass
    if (dcd_s ^ dcd_chop) decided[bitn] = 1'b0;          // duty above 50 %: this bit too much
  end

  assign tmr_inc = tmr + 1'b1;
  assign clk_4   = ~tmr_inc[1];                          // high for tmr mod 4 = 0, 1: refclk/4
  assign sum     = {1'b0, c0} + {1'b0, decided} + 8'd1;   // at the end of pass 1: c0 + c1 + 1
  assign mean    = sum[7:1];

  always_comb begin
    active_nx = active;
    bitn_nx   = bitn;
    tmr_nx    = tmr;
    trim_nx   = trim;
    c0_nx     = c0;
    c1_nx     = c1;
    clk_nx    = 1'b0;
    chop_nx   = dcd_chop;
    done_nx   = 1'b0;
    fail_nx   = 1'b0;

    if (clear) begin
      active_nx = 1'b0;
      trim_nx   = MID;
      c0_nx     = '0;
      c1_nx     = '0;
      chop_nx   = 1'b0;
    end else if (!active) begin
      if (run) begin                       // pass 0, bit 6
        active_nx = 1'b1;
        chop_nx   = 1'b0;
        bitn_nx   = 3'd6;
        tmr_nx    = '0;
        trim_nx   = MID;
        clk_nx    = 1'b1;
      end
    end else if (!run) begin               // aborted
      active_nx = 1'b0;
      trim_nx   = MID;
      chop_nx   = 1'b0;
    end else if (tmr != T_STEP - 1'b1) begin
      tmr_nx = tmr_inc;
      clk_nx = clk_4;
    end else begin                         // end of the step: decide
      tmr_nx = '0;
      clk_nx = 1'b1;
      if (bitn != 3'd0) begin
        bitn_nx  = bitn - 1'b1;
        trim_nx  = decided | (7'd1 << (bitn - 1'b1));   // the next bit's trial
      end else if (!dcd_chop) begin        // pass 0 done: pass 1 with the sense inverted
        c0_nx    = decided;
        chop_nx  = 1'b1;
        bitn_nx  = 3'd6;
        trim_nx  = MID;
      end else begin                       // both done: the rounded mean, halves up
        c1_nx     = decided;
        trim_nx   = mean;
        fail_nx   = (c0 == 7'd0) || (c0 == 7'd127) || (decided == 7'd0) || (decided == 7'd127);
        done_nx   = 1'b1;
        active_nx = 1'b0;
        clk_nx    = 1'b0;
        chop_nx   = 1'b0;
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      active   <= 1'b0;
      bitn     <= 3'd6;
      tmr      <= '0;
      trim     <= MID;
      c0       <= '0;
      c1       <= '0;
      dcd_clk  <= 1'b0;
      dcd_chop <= 1'b0;
      done     <= 1'b0;
      fail     <= 1'b0;
    end else begin
      active   <= active_nx;
      bitn     <= bitn_nx;
      tmr      <= tmr_nx;
      trim     <= trim_nx;
      c0       <= c0_nx;
      c1       <= c1_nx;
      dcd_clk  <= clk_nx;
      dcd_chop <= chop_nx;
      done     <= done_nx;
      fail     <= fail_nx;
    end
endmodule
