`timescale 1ns/1ps
// regs: APB3 slave on refclk, zero wait states (pready is tied to 1 at the top).
//   0x00 CTRL   RW [0] start [1] relock [2] trim_en; reset 0
//   0x04 NDIV   RW [3:0] N, legal 8..13 (the divider's three 2/3 cells make 8..15; the
//                  architecture, section Loop plan, refuses 14 and 15); reset 12
//   0x08 STATUS RO [0] locked (seq's, and 0 while the synchronised ref_lost is 1)
//                  [1] lock_lost (sticky, write 1 to clear: the only writable bit)
//                  [2] cal_fail [3] ring_fail [4] lock_fail [5] trim_fail [6] trim_done
//                  [11:8] seq state: 0 IDLE, 1 POWERUP, 2 SEARCH, 3 CLOSE, 4 ACQUIRE, 5 LOCKED,
//                  6 TRIM, 7 LOST, 8 OPEN (opening the loop for a relock or a failure), 9 FAIL
//   0x0C BAND   RO [2:0] band [7:4] icp [15:8] the last count
//   0x10 TRIM   RO [6:0] trim [14:8] pass-0 code [22:16] pass-1 code
// A write outside a field's legal set (an N outside 8..13, a set bit outside the fields, any
// write to BAND or TRIM, a STATUS write with a bit other than [1]) answers PSLVERR and changes
// nothing; an unmapped address answers PSLVERR with read data 0. PSLVERR and PRDATA are
// combinational in the access phase (psel & penable) and 0 otherwise. Reads change nothing.
module regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pslverr,
  // fields
  output logic        start,
  output logic        relock,
  output logic        trim_en,
  output logic [3:0]  ndiv,
  output logic        lock_lost,
  input  logic        lost_evt,
  input  logic        locked,
  input  logic [4:0]  flags,      // {trim_done, trim_fail, lock_fail, ring_fail, cal_fail}
  input  logic [3:0]  state,
  input  logic [2:0]  band,
  input  logic [3:0]  icp,
  input  logic [7:0]  count,
  input  logic [6:0]  trim,
  input  logic [6:0]  c0,
  input  logic [6:0]  c1
);
  localparam logic [7:0] A_CTRL = 8'h00, A_NDIV = 8'h04, A_STATUS = 8'h08, A_BAND = 8'h0C,
                         A_TRIM = 8'h10;

  logic        access;
  logic        bad;        // this access is refused
  logic        wr;         // a legal write, taken at the end of the access phase
  logic [31:0] rdata;
  logic        ctrl_bad, ndiv_bad, status_bad;

  // writes outside the fields' legal sets
  assign ctrl_bad   = (pwdata[31:3] != '0);
  assign ndiv_bad   = (pwdata[31:4] != '0) || (pwdata[3:0] < 4'd8) || (pwdata[3:0] > 4'd13);
  assign status_bad = ((pwdata & ~32'h2) != '0);

  assign access = psel && penable;

  always_comb begin
    bad   = 1'b0;
    rdata = '0;
    case (paddr)
      A_CTRL: begin
        rdata = {29'd0, trim_en, relock, start};
        bad   = pwrite && ctrl_bad;
      end
      A_NDIV: begin
        rdata = {28'd0, ndiv};
        bad   = pwrite && ndiv_bad;
      end
      A_STATUS: begin
        rdata = {20'd0, state, 1'b0, flags, lock_lost, locked};
        bad   = pwrite && status_bad;
      end
      A_BAND: begin
        rdata = {16'd0, count, icp, 1'b0, band};
        bad   = pwrite;
      end
      A_TRIM: begin
        rdata = {9'd0, c1, 1'b0, c0, 1'b0, trim};
        bad   = pwrite;
      end
      default: bad = 1'b1;   // unmapped (and unaligned) addresses
    endcase
  end

  assign pslverr = access && bad;
  assign prdata  = (access && !pwrite && !bad) ? rdata : '0;
  assign wr      = access && pwrite && !bad;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      start     <= 1'b0;
      relock    <= 1'b0;
      trim_en   <= 1'b0;
      ndiv      <= 4'd12;
      lock_lost <= 1'b0;
    end else begin
      if (wr && paddr == A_CTRL) {trim_en, relock, start} <= pwdata[2:0];
      if (wr && paddr == A_NDIV) ndiv <= pwdata[3:0];
      // sticky: a loss in the same cycle as the write-1 wins, so no loss goes unseen
      if (lost_evt)                                lock_lost <= 1'b1;
      else if (wr && paddr == A_STATUS && pwdata[1]) lock_lost <= 1'b0;
    end
endmodule
