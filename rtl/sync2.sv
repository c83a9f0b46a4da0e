`timescale 1ns/1ps
// sync2: two-flop synchroniser, W bits, async active-low reset (asserts at once, both flops to 0).
// Used for every crossing into the refclk domain (dcd_out, the divider's Gray count) and, with
// d tied to 1, as the reset synchroniser of each domain (reset asserted asynchronously,
// deasserted on the second clock edge).
// FIRST_NEG = 1 clocks the first flop on the falling edge: the divider count's crossing, where
// in lock the divider's edge sits at the reference's rising edge, so a falling-edge sample lands
// half a period from any change of the count (the architecture, section Controller; the design
// review, R8). Only bits that change one at a time (Gray code) or single bits may go through here.
module sync2 #(
  parameter int W = 1,
  parameter bit FIRST_NEG = 1'b0
) (
  input  logic         clk,
  input  logic         rst_n,
  input  logic [W-1:0] d,
  output logic [W-1:0] q
);
  logic [W-1:0] meta;

  generate
    if (FIRST_NEG) begin : g_neg
      always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) meta <= '0;
        else        meta <= d;
    end else begin : g_pos
      always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) meta <= '0;
        else        meta <= d;
    end
  endgenerate

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) q <= '0;
    else        q <= meta;
endmodule
