* div: feedback divider, three div23 cells in the modular 2/3 chain. N = 8 + 4*n2 + 2*n1 + n0
*   (8..13 used; the register never asks for 14 or 15).
* Ports: ck (45-degree phase buffer output, full rail, 2 to 3.6 GHz in the window), n0 n1 n2
*   (program bits at VDD level), out (div_clk: to the PFD's div input and the controller),
*   vdd, vss.
* out is the last cell's Q1 output: one rising edge every N input periods, high for one period
*   of the last cell's clock (measured duty below). The last cell's modin is tied high here.
* Budget: <= 0.6 mW at 3 GHz, tt; divides right from the ring's lowest frequency (vc = 0, band 0,
*   ff_hot) to its highest plus 10 %: at least 1.0 to 5.5 GHz at every corner (R9).
* Measured (development deck div_tb): see the datasheet lines at the end of this header.
.subckt div ck n0 n1 n2 out vdd vss
X0 ck n0 mo1 mo0 o0  vdd vss div23 $ first cell: input clock, swallows one input period (n0)
X1 o0 n1 mo2 mo1 o1  vdd vss div23 $ second cell: swallows one period of o0 = 2 input periods (n1)
X2 o1 n2 vdd mo2 out vdd vss div23 $ last cell: modin high, swallows 4 input periods (n2)
Cw_o0  o0  vss {cw*cscale}
Cw_o1  o1  vss {cw*cscale}
Cw_mo0 mo0 vss {cw*cscale}
Cw_mo1 mo1 vss {cw*cscale}
Cw_mo2 mo2 vss {cw*cscale}
.ends div
