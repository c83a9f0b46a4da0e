`timescale 1ns/1ps
// mirquad_ctrl: the PLL's controller (the architecture, section Controller): sequence, band search,
// lock detector, duty trim and APB3 registers, all on refclk (250 MHz) except the divider-edge
// counter and the reference-activity check (refmon) on div_clk. Every output to the analog core
// is a flop in the refclk domain; the `locked` pin is locked_q & !ref_lost, the AND of a refclk
// flop and a div_clk flop, so it falls while the reference is missing (refmon).
// Clock-domain crossings (all of them, each named where it is made):
//   rst_n -> refclk      two-flop synchroniser (reset release), below
//   rst_n -> div_clk     two-flop synchroniser (reset release), in divcount
//   div count -> refclk  Gray code through a two-flop synchroniser, first flop on the falling
//                        edge of refclk, below
//   dcd_out -> refclk    two-flop synchroniser, in dcc_trim
//   refclk/2 -> div_clk  two-flop synchroniser, in refmon (the reference-activity check)
//   ref_lost -> refclk   two-flop synchroniser, below
module mirquad_ctrl (
  input  logic        refclk,
  input  logic        rst_n,
  // APB3 slave, zero wait states
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,
  // from the analog core
  input  logic        div_clk,
  input  logic        dcd_out,
  // to the analog core
  output logic        en,
  output logic        gate_en,
  output logic [2:0]  band,
  output logic [3:0]  icp,
  output logic [2:0]  nsel,
  output logic        hold,
  output logic [1:0]  hsel,
  output logic        close,
  output logic        cp_en,
  output logic        ring_rst,
  output logic [6:0]  trim,
  output logic        dcd_clk,
  output logic        dcd_chop,
  // status
  output logic        locked,
  output logic        lock_lost,
  output logic        cal_fail,
  output logic        ring_fail,
  output logic        lock_fail,
  output logic        trim_fail,
  output logic        trim_done
);
  // 8 bits: a count of 256 in a 32-cycle window would need div_clk at 8 times refclk, far past
  // the divider's top (the ring's highest frequency / 8), so a window's count never wraps and
  // the BAND register's count never needs to saturate; lockdet's d moves within +-2 in lock.
  localparam int CW = 8;

  logic          rst_ref_n, rst_div_n;
  logic          ref_lost, ref_lost_s, locked_q;
  logic [CW-1:0] div_gray, gray_s, divcnt;
  logic          start, relock, trim_en;
  logic [3:0]    ndiv;
  logic          bc_go, bc_stop, bc_done, bc_cal_fail, bc_ring_fail, bc_ring_rst;
  logic          seq_ring_rst;
  logic [2:0]    band_nx;
  logic [7:0]    last_count;
  logic          ld_locked, ld_lost;
  logic          tr_run, tr_clear, tr_done, tr_fail;
  logic [6:0]    c0, c1;
  logic          lost_evt;
  logic [3:0]    state;

  assign pready = 1'b1;

  // crossing: rst_n into refclk, two-flop synchroniser (asserts at once, releases on the
  // second refclk edge)
  sync2 #(.W(1)) u_rst_sync (.clk(refclk), .rst_n(rst_n), .d(1'b1), .q(rst_ref_n));

  // divider-edge counter, div_clk domain, Gray coded there
  divcount #(.CW(CW)) u_divcount (.div_clk(div_clk), .rst_n(rst_n), .gray(div_gray),
                                  .rst_div_n(rst_div_n));

  // reference-activity check, div_clk domain: ref_lost after 16 divider periods without a
  // change of refclk/2 (refmon says why 16 and what a stopped div_clk leaves)
  refmon u_refmon (.refclk(refclk), .rst_ref_n(rst_ref_n), .div_clk(div_clk),
                   .rst_div_n(rst_div_n), .ref_lost(ref_lost));

  // crossing: ref_lost into refclk, two-flop synchroniser. It only moves the refclk domain once
  // the reference is back: ref_lost is 1 at the first two edges back (refmon holds it for four
  // reference periods), so seq sees it at the second and counts a loss of lock (lock_lost,
  // relock if enabled).
  sync2 #(.W(1)) u_lost_sync (.clk(refclk), .rst_n(rst_ref_n), .d(ref_lost), .q(ref_lost_s));

  // the pin falls while the reference is missing; STATUS, read on refclk, takes the
  // synchronised copy (a raw div-domain flop never feeds refclk logic)
  assign locked = locked_q & ~ref_lost;

  // crossing: divider count into refclk, Gray code through a two-flop synchroniser whose first
  // flop samples on the FALLING edge of refclk: in lock the divider's edge sits at the
  // reference's rising edge, so the sample falls half a period from any change of the count and
  // the count read is steady (lockdet's d does not flicker by one in lock).
  sync2 #(.W(CW), .FIRST_NEG(1'b1)) u_cnt_sync (.clk(refclk), .rst_n(rst_ref_n), .d(div_gray),
                                                 .q(gray_s));

  // Gray to binary, after the crossing: binary bit i is the XOR of Gray bits i and above
  for (genvar i = 0; i < CW; i++) begin : g_gray2bin
    assign divcnt[i] = ^gray_s[CW-1:i];
  end

  regs u_regs (
    .clk(refclk), .rst_n(rst_ref_n),
    .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
    .prdata(prdata), .pslverr(pslverr),
    .start(start), .relock(relock), .trim_en(trim_en), .ndiv(ndiv),
    .lock_lost(lock_lost), .lost_evt(lost_evt),
    .locked(locked_q & ~ref_lost_s),
    .flags({trim_done, trim_fail, lock_fail, ring_fail, cal_fail}),
    .state(state), .band(band), .icp(icp), .count(last_count),
    .trim(trim), .c0(c0), .c1(c1));

  seq u_seq (
    .clk(refclk), .rst_n(rst_ref_n),
    .start(start), .relock(relock), .trim_en(trim_en), .ndiv(ndiv),
    .bc_done(bc_done), .bc_cal_fail(bc_cal_fail), .bc_ring_fail(bc_ring_fail),
    .bc_go(bc_go), .bc_stop(bc_stop),
    .ld_locked(ld_locked), .ld_lost(ld_lost), .ref_lost(ref_lost_s),
    .tr_done(tr_done), .tr_fail(tr_fail), .tr_run(tr_run), .tr_clear(tr_clear),
    .en(en), .gate_en(gate_en), .hold(hold), .close(close), .cp_en(cp_en),
    .ring_rst(seq_ring_rst), .nsel(nsel),
    .locked(locked_q), .lost_evt(lost_evt),
    .cal_fail(cal_fail), .ring_fail(ring_fail), .lock_fail(lock_fail),
    .trim_fail(trim_fail), .trim_done(trim_done), .state(state));

  bandcal #(.CW(CW)) u_bandcal (
    .clk(refclk), .rst_n(rst_ref_n), .go(bc_go), .stop(bc_stop), .divcnt(divcnt),
    .band(band), .band_nx(band_nx), .hsel(hsel), .ring_rst(bc_ring_rst),
    .done(bc_done), .cal_fail(bc_cal_fail), .ring_fail(bc_ring_fail), .last_count(last_count));

  // icp = cp_table[band] at every cycle: looked up from band's next value, loaded with it
  cp_table u_cp_table (.clk(refclk), .rst_n(rst_ref_n), .band_nx(band_nx), .icp(icp));

  lockdet #(.CW(CW)) u_lockdet (
    .clk(refclk), .rst_n(rst_ref_n), .en(cp_en), .divcnt(divcnt),
    .locked(ld_locked), .lost(ld_lost));

  dcc_trim u_dcc_trim (
    .clk(refclk), .rst_n(rst_ref_n), .run(tr_run), .clear(tr_clear), .dcd_out(dcd_out),
    .trim(trim), .c0(c0), .c1(c1), .dcd_clk(dcd_clk), .dcd_chop(dcd_chop),
    .done(tr_done), .fail(tr_fail));

  // ring_rst: power-up and relock pulse from seq, dead-ring retry from bandcal. Both are flops
  // and never high in the same state (POWERUP, SEARCH), so the OR cannot glitch.
  assign ring_rst = seq_ring_rst | bc_ring_rst;
endmodule
