`timescale 1ns/1ps
// bandcal: open-loop binary band search with the hold on (the architecture, section Controller;
// the design review, R6 and R7). Runs from `go` to one of the pulses done, cal_fail, ring_fail.
// A slot: SETTLE cycles after the band is set, then the count of divider rising edges over
// W = 32 reference cycles (difference of the synchronised divider count at the window's end and
// at its start, modulo 2^CW).
//   slots 0..2  trial = code | (1 << bit), bit = 2, 1, 0; keep the bit if count <= W (a band
//               at or below the target frequency).
//   slot 3      b = code < 7: count whichever of b, b+1 has no count yet and keep b+1 if
//               |c(b+1) - W| < |c(b) - W|, else b (R6: the nearer band, not the highest below).
//   slot 4      reach, band 0 or 7 only (R6): the hold at the window edge (0.31*VDD for band 0,
//               0.68*VDD for band 7), 32 cycles settling, count; band 0 still counting > W or
//               band 7 still < W is out of reach: cal_fail. hsel goes back to VDD/2 after.
// A zero count is a dead ring (R7): ring_rst for 8 cycles and the slot again; a second zero in
// the same slot is ring_fail.
// band_nx is the band's next value, so that cp_table loads icp = cp_table[band] at the same
// edge as band.
module bandcal #(
  parameter int CW = 8
) (
  input  logic          clk,
  input  logic          rst_n,
  input  logic          go,         // one cycle: start a search
  input  logic          stop,       // back to rest at once (sequence to IDLE): band 0, hsel VDD/2
  input  logic [CW-1:0] divcnt,     // divider count, already through the Gray crossing
  output logic [2:0]    band,
  output logic [2:0]    band_nx,
  output logic [1:0]    hsel,
  output logic          ring_rst,
  output logic          done,       // one-cycle pulses
  output logic          cal_fail,
  output logic          ring_fail,
  output logic [7:0]    last_count  // the last slot's count, saturating at 255
);
  localparam logic [CW-1:0] W          = CW'(32);
  localparam logic [5:0]    SETTLE     = 6'd8;
  localparam logic [5:0]    SETTLE_RCH = 6'd32;  // vc settles with ~13 ns behind the hold's divider
  localparam logic [5:0]    COUNT      = 6'd32;
  localparam logic [5:0]    RRST       = 6'd8;
  localparam logic [1:0]    HSEL_MID   = 2'b00, HSEL_LOW = 2'b01, HSEL_HIGH = 2'b10;

  localparam logic [1:0] P_IDLE = 2'd0, P_SETTLE = 2'd1, P_COUNT = 2'd2, P_RRST = 2'd3;

  logic [1:0]    ph,     ph_nx;
  logic [2:0]    slot,   slot_nx;
  logic [5:0]    tmr,    tmr_nx;
  logic [2:0]    code,   code_nx;     // bits kept so far; after slot 2 the lower band b
  logic [CW-1:0] snap,   snap_nx;     // divider count at the window's start
  logic [CW-1:0] c2,     c2_nx;       // slot 2's count
  logic          c2_hi,  c2_hi_nx;    // slot 2 counted b+1 (bit 0 rejected), else b
  logic          retry,  retry_nx;    // this slot has had its ring_rst retry
  logic [1:0]    hsel_nx;
  logic          rr_nx, done_nx, cf_nx, rf_nx;
  logic [7:0]    lc_nx;

  logic [CW-1:0] cnt;                 // the count that ends in this cycle
  logic [CW-1:0] cb, cb1, db, db1;    // c(b), c(b+1) and their distances from W
  logic          kept;

  assign cnt = divcnt - snap;

  function automatic logic [CW-1:0] from_w(input logic [CW-1:0] c);
    from_w = (c >= W) ? c - W : W - c;
  endfunction

  always_comb begin
    ph_nx    = ph;
    slot_nx  = slot;
    tmr_nx   = tmr + 1'b1;
    code_nx  = code;
    snap_nx  = snap;
    c2_nx    = c2;
    c2_hi_nx = c2_hi;
    retry_nx = retry;
    band_nx  = band;
    hsel_nx  = hsel;
    rr_nx    = 1'b0;
    done_nx  = 1'b0;
    cf_nx    = 1'b0;
    rf_nx    = 1'b0;
    lc_nx    = last_count;
    kept     = (cnt <= W);
    cb       = c2_hi ? cnt : c2;
    cb1      = c2_hi ? c2  : cnt;
    db       = from_w(cb);
    db1      = from_w(cb1);

    case (ph)
      P_IDLE: tmr_nx = '0;

      P_SETTLE:
        if (tmr == ((slot == 3'd4) ? SETTLE_RCH : SETTLE) - 1'b1) begin
          snap_nx = divcnt;
          ph_nx   = P_COUNT;
          tmr_nx  = '0;
        end

      P_RRST: begin
        rr_nx = 1'b1;
        if (tmr == RRST - 1'b1) begin
          rr_nx  = 1'b0;
          ph_nx  = P_SETTLE;       // the same slot again, same band
          tmr_nx = '0;
        end
      end

      P_COUNT:
        if (tmr == COUNT - 1'b1) begin
          tmr_nx = '0;
          lc_nx  = (CW > 8 && cnt > CW'(255)) ? 8'd255 : cnt[7:0];
          if (cnt == '0) begin
            if (!retry) begin      // dead ring: pulse ring_rst, count the slot again
              retry_nx = 1'b1;
              rr_nx    = 1'b1;
              ph_nx    = P_RRST;
            end else begin         // dead twice: ring_fail (hold stays, loop never closed)
              rf_nx   = 1'b1;
              ph_nx   = P_IDLE;
              hsel_nx = HSEL_MID;
            end
          end else begin
            retry_nx = 1'b0;
            ph_nx    = P_SETTLE;
            case (slot)
              3'd0, 3'd1: begin    // bits 2 and 1: keep if at or below the target
                if (kept) code_nx = band;
                band_nx = (kept ? band : code) | ((slot == 3'd0) ? 3'b010 : 3'b001);
                slot_nx = slot + 1'b1;
              end
              3'd2: begin          // bit 0, then the neighbour b or b+1
                code_nx  = kept ? band : code;
                c2_nx    = cnt;
                c2_hi_nx = !kept;
                if (kept && band == 3'd7) begin
                  slot_nx = 3'd4;  // b = 7 has no b+1: straight to the reach check
                  hsel_nx = HSEL_HIGH;
                end else begin
                  slot_nx = 3'd3;
                  band_nx = kept ? band + 1'b1 : code;   // the one without a count
                end
              end
              3'd3: begin          // keep the nearer of b and b+1 (ties to b)
                band_nx = (db1 < db) ? code + 1'b1 : code;
                if (band_nx == 3'd0 || band_nx == 3'd7) begin
                  slot_nx = 3'd4;
                  hsel_nx = (band_nx == 3'd0) ? HSEL_LOW : HSEL_HIGH;
                end else begin
                  done_nx = 1'b1;
                  ph_nx   = P_IDLE;
                end
              end
              default: begin       // slot 4, reach: still on the wrong side of W at the edge?
                cf_nx   = (band == 3'd0) ? (cnt > W) : (cnt < W);
                done_nx = !cf_nx;
                hsel_nx = HSEL_MID;
                ph_nx   = P_IDLE;
              end
            endcase
          end
        end

      default: ;
    endcase

    if (go) begin                  // slot 0: trial 3'b100 from an empty code
      ph_nx    = P_SETTLE;
      slot_nx  = 3'd0;
      tmr_nx   = '0;
      code_nx  = 3'd0;
      retry_nx = 1'b0;
      band_nx  = 3'b100;
      hsel_nx  = HSEL_MID;
      rr_nx    = 1'b0;
      done_nx  = 1'b0;
      cf_nx    = 1'b0;
      rf_nx    = 1'b0;
    end
    if (stop) begin
      ph_nx    = P_IDLE;
      slot_nx  = 3'd0;
      tmr_nx   = '0;
      code_nx  = 3'd0;
      retry_nx = 1'b0;
      band_nx  = 3'd0;
      hsel_nx  = HSEL_MID;
      rr_nx    = 1'b0;
      done_nx  = 1'b0;
      cf_nx    = 1'b0;
      rf_nx    = 1'b0;
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ph         <= P_IDLE;
      slot       <= '0;
      tmr        <= '0;
      code       <= '0;
      snap       <= '0;
      c2         <= '0;
      c2_hi      <= 1'b0;
      retry      <= 1'b0;
      band       <= '0;
      hsel       <= HSEL_MID;
      ring_rst   <= 1'b0;
      done       <= 1'b0;
      cal_fail   <= 1'b0;
      ring_fail  <= 1'b0;
      last_count <= '0;
    end else begin
      ph         <= ph_nx;
      slot       <= slot_nx;
      tmr        <= tmr_nx;
      code       <= code_nx;
      snap       <= snap_nx;
      c2         <= c2_nx;
      c2_hi      <= c2_hi_nx;
      retry      <= retry_nx;
      band       <= band_nx;
      hsel       <= hsel_nx;
      ring_rst   <= rr_nx;
      done       <= done_nx;
      cal_fail   <= cf_nx;
      ring_fail  <= rf_nx;
      last_count <= lc_nx;
    end
endmodule
