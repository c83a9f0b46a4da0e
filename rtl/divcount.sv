`timescale 1ns/1ps
// divcount: the divider-edge counter, in the div_clk domain (the architecture, section
// Controller: "the divider-edge counter runs on div_clk ... its count in Gray code"). A
// free-running CW-bit binary count of div_clk rising edges, registered as Gray code on div_clk so
// that exactly one bit of `gray` changes per edge: the refclk side may sample it at any instant
// and reads either the old or the new count, never a mix.
// Reset: rst_n synchronised into this domain (asserted asynchronously, so the count is defined
// with div_clk stopped; released on the second div_clk edge). The same reset serves the
// div-domain part of the reference check (refmon).
module divcount #(
  parameter int CW = 8
) (
  input  logic          div_clk,
  input  logic          rst_n,
  output logic [CW-1:0] gray,
  output logic          rst_div_n   // the div domain's reset, also for refmon
);
  logic [CW-1:0] bin;
  logic [CW-1:0] bin_nx;

  // crossing: rst_n into the div_clk domain, two-flop synchroniser (reset release only)
  sync2 #(.W(1)) u_rst_sync (.clk(div_clk), .rst_n(rst_n), .d(1'b1), .q(rst_div_n));

  assign bin_nx = bin + 1'b1;

  always_ff @(posedge div_clk or negedge rst_div_n)
    if (!rst_div_n) begin
      bin  <= '0;
      gray <= '0;
    end else begin
      bin  <= bin_nx;
      gray <= bin_nx ^ (bin_nx >> 1);   // Gray code of the new count, registered with it
    end
endmodule
