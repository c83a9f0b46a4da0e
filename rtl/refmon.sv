`timescale 1ns/1ps
// refmon: reference-activity check, in the div_clk domain. Every other controller flop runs on
// refclk, so with the reference missing nothing there moves; this check runs on the divider's
// clock, which keeps running while the ring does.
//   refclk domain  tog: refclk/2, a toggle flop on the FALLING edge of refclk. In lock the
//                  divider's edge sits at the reference's rising edge, so the divider samples
//                  tog half a period (2 ns) from each of its changes and reads a new value at
//                  every one of its edges (on the rising edge the sample would fall on tog's
//                  change, a 125 MHz square sampled at 250 MHz right at its transitions).
//   div domain     tog through a two-flop synchroniser; quiet counts divider periods without a
//                  change of it. QUIET = 16 periods without one: ref_lost.
//                  Why 16: in lock the divider runs at f_ref (250 MHz) and sees a change at
//                  every edge, so 16 is far above anything the running reference gives there.
//                  With the reference stopped the pump holds DN, vc falls and the divider slows
//                  from 250 MHz towards its band's bottom / N; over the five corners' fits the
//                  ring's lowest curve end / 13 is 52 MHz (ss_cold), so 16 periods are 64 ns
//                  (16 reference periods) at the stop and at most 306 ns (77) at the slowest.
//                  Out of lock (search, acquisition) the divider may sit near 125 MHz, where
//                  the sampled tog aliases to a slow beat and ref_lost can be set with the
//                  reference running; it then only gates a `locked` that is already 0, and seq
//                  counts it as a loss only in LOCKED and TRIM, where f_div = f_ref.
//                  ref_lost clears after SEEN = 4 changes of tog (4 reference periods, at least
//                  14 ns after the reference's first edge back): by then the refclk domain has
//                  taken it (its synchroniser samples it at the first and second edges back) and
//                  seq has dropped locked_q (third edge), so the `locked` pin does not rise again
//                  in between.
//   div_clk stopped (a dead ring): this check cannot run and ref_lost keeps its value. With the
//                  reference running, lockdet's d = refcnt - divcnt moves by one at every
//                  reference edge and passes +-2 at the third, so lock drops within about five
//                  cycles (with the count's crossing). With both stopped no flop can move and
//                  the pin keeps its value until the reference returns; lockdet then drops lock
//                  the same way (and a ref_lost set before div_clk stopped counts too).
// Reset: the div-domain flops take divcount's synchronised reset (asserted asynchronously,
// so ref_lost is 0 with div_clk stopped); tog takes the refclk domain's.
module refmon #(
  parameter int QUIET = 16,
  parameter int SEEN  = 4
) (
  input  logic refclk,
  input  logic rst_ref_n,
  input  logic div_clk,
  input  logic rst_div_n,
  output logic ref_lost       // div_clk domain, registered
);
  localparam int QW = $clog2(QUIET + 1);
  localparam int SW = $clog2(SEEN);

  logic          tog, tog_s, tog_d, change;
  logic [QW-1:0] quiet, quiet_nx;
  logic [SW-1:0] seen;

  // refclk/2 on the falling edge of refclk (see above)
  always_ff @(negedge refclk or negedge rst_ref_n)
    if (!rst_ref_n) tog <= 1'b0;
    else            tog <= ~tog;

  // crossing: refclk/2 into the div_clk domain, two-flop synchroniser
  sync2 #(.W(1)) u_tog_sync (.clk(div_clk), .rst_n(rst_div_n), .d(tog), .q(tog_s));

  assign change   = tog_s ^ tog_d;
  assign quiet_nx = change ? '0 : ((quiet == QW'(QUIET)) ? quiet : quiet + 1'b1);

  always_ff @(posedge div_clk or negedge rst_div_n)
    if (!rst_div_n) begin
      tog_d    <= 1'b0;
      quiet    <= '0;
      seen     <= '0;
      ref_lost <= 1'b0;
    end else begin
      tog_d <= tog_s;
      quiet <= quiet_nx;
      if (quiet_nx == QW'(QUIET)) begin        // QUIET periods without a change
        ref_lost <= 1'b1;
        seen     <= '0;
      end else if (ref_lost && change) begin   // the reference is back: SEEN changes clear it
        ref_lost <= (seen != SW'(SEEN - 1));
        seen     <= (seen == SW'(SEEN - 1)) ? '0 : seen + 1'b1;
      end
    end
endmodule
