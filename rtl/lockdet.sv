`timescale 1ns/1ps
// lockdet: lock detector on free-running counters (the design review, R8: a per-window count
// match claims lock on a loop that slips one cycle in 330, so no window count is used here).
// d = (reference count) - (synchronised divider count), modulo 2^CW. Both counters run free, so
// a frequency error shows as a drift of d and a phase slip as a step of one.
// At each restart (en rising, a failed window, a loss of lock) the window takes the present d as
// its zero z. Lock: |d - z| <= 1 at every one of WIN = 1024 cycles AND d = z at the window's end
// (no net slip: a steady error of 1/1024 = 0.1 % or more moves d by at least one over the window;
// in lock the read is steady, the divider count being sampled half a period from its edge).
// Loss: |d - z| > 2 once locked.
module lockdet #(
  parameter int CW  = 8,
  parameter int WIN = 1024
) (
  input  logic          clk,
  input  logic          rst_n,
  input  logic          en,      // cp_en: the loop is closed and the pump runs
  input  logic [CW-1:0] divcnt,  // divider count, already through the Gray crossing
  output logic          locked,
  output logic          lost     // one-cycle pulse: lock lost
);
  localparam int TW = $clog2(WIN);

  logic [CW-1:0] refcnt;
  logic [CW-1:0] z;
  logic [TW-1:0] wcnt;
  logic [CW-1:0] d, e;
  logic          in1, in2;       // |d - z| <= 1, <= 2 (e read as two's complement)
  logic          restart, locked_nx, lost_nx;

  assign d   = refcnt - divcnt;
  assign e   = d - z;
  assign in1 = (e == '0) || (e == CW'(1)) || (e == '1);
  assign in2 = in1 || (e == CW'(2)) || (e == CW'(-2));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) refcnt <= '0;
    else        refcnt <= refcnt + 1'b1;

  always_comb begin
    restart   = 1'b0;
    locked_nx = locked;
    lost_nx   = 1'b0;
    if (!en) begin                 // pump off: keep restarting, so the first window starts at cp_en
      restart   = 1'b1;
      locked_nx = 1'b0;
    end else if (locked) begin
      if (!in2) begin              // outside +-2: lost, restart with a new zero
        restart   = 1'b1;
        locked_nx = 1'b0;
        lost_nx   = 1'b1;
      end
    end else if (!in1) begin       // outside +-1 within the window: restart
      restart = 1'b1;
    end else if (wcnt == TW'(WIN - 1)) begin
      if (e == '0) locked_nx = 1'b1; // no net slip over the window: lock
      else         restart   = 1'b1;
    end
  end

  // one assignment per flop and edge: no output takes two values within an edge
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      z      <= '0;
      wcnt   <= '0;
      locked <= 1'b0;
      lost   <= 1'b0;
    end else begin
      z      <= restart ? d : z;
      wcnt   <= restart ? '0 : (locked_nx ? wcnt : wcnt + 1'b1);
      locked <= locked_nx;
      lost   <= lost_nx;
    end
endmodule
