`timescale 1ns/1ps
// seq: the controller's sequence (the architecture, section Controller). One state register and one
// timer; every output to the analog core is a flop loaded from the NEXT state and timer, so it
// changes at the same edge as the state and never glitches.
// State codes (STATUS[11:8]): see regs.
//   IDLE     core off, hold off (its dividers draw about 0.6 mA, the vhold cell), loop open.
//   POWERUP  32 cycles (128 ns, the architecture, section Budgets): en, hold on from its start
//            so the filter precharges (R11), ring_rst for the first 8 (R7). Also the start of a
//            relock: the ring is reset before each search (R7) and the filter is held again for
//            as long as at a cold start, before the first count (R11). gate_en stays low for
//            the first T_GATE = 16 cycles: the hold brings vf from wherever it sat into the
//            gate's flat range (0.15 to 0.55 V) before the gate's bootstrap domain and its
//            refresh clock start (R20).
//   SEARCH   bandcal; cal_fail or ring_fail: FAIL with the loop never closed (R6, R7).
//   CLOSE    hold off for one cycle, then close (break before make), then cp_en in ACQUIRE one
//            edge later, the PFD held cleared until then.
//   ACQUIRE  lockdet's window restarts at cp_en; ACQ_TIMEOUT = 4096 cycles without lock:
//            lock_fail (at least 2048: after a slip the lock window needs 1024 cycles of its own,
//            the second review, case 2).
//   LOCKED   locked; runs TRIM once after a start if CTRL.trim_en. On loss of lock (lockdet's,
//            or ref_lost from refmon, seen once the reference is back): lock_lost (sticky, in
//            regs); with CTRL.relock OPEN then POWERUP and SEARCH, else LOST.
//   TRIM     dcc_trim with the loop closed and lock still watched; then LOCKED, trim_done.
//   LOST     loop stays closed, no lock claimed until a new start.
//   OPEN     opening the loop over three cycles: cp_en off, then close off, then hold on;
//            then POWERUP (relock) or FAIL (lock_fail).
//   FAIL     hold at VDD/2, loop open; until CTRL.start is written 0.
// gate_en (1: the gate's bootstrap domain and its refresh clock run; 0: parked) is low in reset,
// in IDLE and for POWERUP's first T_GATE cycles at every start and relock, high in every other
// state; close and cp_en are high only in states where it is high (CLOSE's second cycle on).
// The `locked` output here is locked_q in mirquad_ctrl, which gates it with refmon's ref_lost.
// CTRL.start = 0 returns to IDLE from any state at the next edge.
module seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       relock,
  input  logic       trim_en,
  input  logic [3:0] ndiv,       // legal 8..13 (regs refuses the rest)
  // bandcal
  input  logic       bc_done,
  input  logic       bc_cal_fail,
  input  logic       bc_ring_fail,
  output logic       bc_go,      // combinational, same-domain: start / stop bandcal
  output logic       bc_stop,
  // lockdet
  input  logic       ld_locked,
  input  logic       ld_lost,
  input  logic       ref_lost,   // refmon's, through its synchroniser into this domain
  // dcc_trim
  input  logic       tr_done,
  input  logic       tr_fail,
  output logic       tr_run,
  output logic       tr_clear,
  // to the core (registered)
  output logic       en,
  output logic       gate_en,
  output logic       hold,
  output logic       close,
  output logic       cp_en,
  output logic       ring_rst,
  output logic [2:0] nsel,
  // status (registered)
  output logic       locked,
  output logic       lost_evt,   // combinational: regs' lock_lost sets at the edge locked falls
  output logic       cal_fail,
  output logic       ring_fail,
  output logic       lock_fail,
  output logic       trim_fail,
  output logic       trim_done,
  output logic [3:0] state
);
  localparam logic [3:0] S_IDLE = 4'd0, S_POWERUP = 4'd1, S_SEARCH = 4'd2, S_CLOSE = 4'd3,
                         S_ACQUIRE = 4'd4, S_LOCKED = 4'd5, S_TRIM = 4'd6, S_LOST = 4'd7,
                         S_OPEN = 4'd8, S_FAIL = 4'd9;
  localparam logic [11:0] T_POWERUP   = 12'd32;
  localparam logic [11:0] T_RING_RST  = 12'd8;
  localparam logic [11:0] T_GATE      = 12'd16;   // the hold alone, before the gate's refresh
  localparam logic [11:0] ACQ_TIMEOUT = 12'd4095;   // last cycle of 4096

  logic [3:0]  st, ns;
  logic [11:0] tmr, tmr_nx;
  logic        to_fail, to_fail_nx;   // OPEN leads to FAIL (lock_fail), else to POWERUP
  logic        trim_ran;              // the trim completed since the start
  logic        leave_idle;
  logic        loss;

  assign loss       = (st == S_LOCKED || st == S_TRIM) && (ld_lost || ref_lost);
  assign leave_idle = (st == S_IDLE) && (ns != S_IDLE);

  always_comb begin
    ns         = st;
    to_fail_nx = to_fail;
    case (st)
      S_IDLE:    if (start) ns = S_POWERUP;
      S_POWERUP: if (tmr == T_POWERUP - 1'b1) ns = S_SEARCH;
      S_SEARCH:  if (bc_cal_fail || bc_ring_fail) ns = S_FAIL;
                 else if (bc_done)                ns = S_CLOSE;
      S_CLOSE:   if (tmr == 12'd1) ns = S_ACQUIRE;
      S_ACQUIRE: if (ld_locked) ns = S_LOCKED;
                 else if (tmr == ACQ_TIMEOUT) begin
                   ns         = S_OPEN;
                   to_fail_nx = 1'b1;
                 end
      S_LOCKED, S_TRIM:
                 if (loss) begin
                   ns         = relock ? S_OPEN : S_LOST;
                   to_fail_nx = 1'b0;
                 end else if (st == S_LOCKED && trim_en && !trim_ran) ns = S_TRIM;
                 else if (st == S_TRIM && tr_done)                   ns = S_LOCKED;
      S_OPEN:    if (tmr == 12'd2) ns = to_fail ? S_FAIL : S_POWERUP;
      default:   ;                   // LOST and FAIL wait for start = 0
    endcase
    if (!start) ns = S_IDLE;
    if (st == S_IDLE) to_fail_nx = 1'b0;
    tmr_nx = (ns != st) ? 12'd0 : tmr + 1'b1;
  end

  assign state    = st;
  assign lost_evt = loss;
  assign bc_go    = (ns == S_SEARCH) && (st != S_SEARCH);
  assign bc_stop  = (ns == S_IDLE);
  assign tr_run   = (ns == S_TRIM);
  assign tr_clear = leave_idle;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      st        <= S_IDLE;
      tmr       <= '0;
      to_fail   <= 1'b0;
      trim_ran  <= 1'b0;
      en        <= 1'b0;
      gate_en   <= 1'b0;               // the gate parked in reset and IDLE (R20)
      hold      <= 1'b0;               // off in reset and IDLE: its dividers draw current
      close     <= 1'b0;
      cp_en     <= 1'b0;
      ring_rst  <= 1'b0;
      nsel      <= 3'd4;               // N = 12, NDIV's reset value
      locked    <= 1'b0;
      cal_fail  <= 1'b0;
      ring_fail <= 1'b0;
      lock_fail <= 1'b0;
      trim_fail <= 1'b0;
      trim_done <= 1'b0;
    end else begin
      st      <= ns;
      tmr     <= tmr_nx;
      to_fail <= to_fail_nx;

      en       <= (ns != S_IDLE);
      gate_en  <= (ns != S_IDLE) && !(ns == S_POWERUP && tmr_nx < T_GATE);
      hold     <= (ns == S_POWERUP) || (ns == S_SEARCH) || (ns == S_FAIL) ||
                  (ns == S_OPEN && tmr_nx == 12'd2);
      close    <= (ns == S_CLOSE && tmr_nx == 12'd1) || (ns == S_OPEN && tmr_nx == 12'd0) ||
                  (ns == S_ACQUIRE) || (ns == S_LOCKED) || (ns == S_TRIM) || (ns == S_LOST);
      cp_en    <= (ns == S_ACQUIRE) || (ns == S_LOCKED) || (ns == S_TRIM) || (ns == S_LOST);
      ring_rst <= (ns == S_POWERUP) && (tmr_nx < T_RING_RST);
      locked   <= (ns == S_LOCKED) || (ns == S_TRIM);

      // N is copied when the search starts
      if (ns == S_SEARCH && st != S_SEARCH) nsel <= 3'(ndiv - 4'd8);

      if (leave_idle) begin            // a new start clears the flags (lock_lost only by write-1)
        cal_fail  <= 1'b0;
        ring_fail <= 1'b0;
        lock_fail <= 1'b0;
        trim_fail <= 1'b0;
        trim_done <= 1'b0;
        trim_ran  <= 1'b0;
      end else begin
        if (st == S_SEARCH && bc_cal_fail)  cal_fail  <= 1'b1;
        if (st == S_SEARCH && bc_ring_fail) ring_fail <= 1'b1;
        if (st == S_ACQUIRE && ns == S_OPEN) lock_fail <= 1'b1;
        if (st == S_TRIM && tr_done) begin
          trim_done <= 1'b1;
          trim_fail <= tr_fail;
          trim_ran  <= 1'b1;
        end
      end
    end
endmodule
