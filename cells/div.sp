* div: feedback divider, three div23 cells in the modular 2/3 chain. N = 8 + 4*n2 + 2*n1 + n0
*   (8..13 used; the register never asks for 14 or 15).
* Ports: ck (45-degree phase buffer output, full rail, 2 to 3.6 GHz in the window), n0 n1 n2
*   (program bits at VDD level), en (the IP's enable: low resets every cell's Q1, so the chain
*   stops with every clock low and draws leakage alone; the note on the divider's stopped
*   state), out (div_clk: to the PFD's div input and the controller), vdd, vss.
* out is the last cell's Q1 (its buffered output): one rising edge every N input periods, high for
*   one period of the second cell's output, 4 input periods at N = 8 and 13 (duty 4/N: 50.0 % at
*   N = 8, 30.8 % at N = 13). The rising edge is the timing edge (PFD and controller).
* Budget: <= 0.6 mW at 3 GHz, tt; divides right from the ring's lowest frequency (vc = 0, band 0,
*   ff_hot) to its highest plus 10 %: at least 1.0 to 5.5 GHz at every corner (R9).
* Devices: 3 x 42 in the cells, none at this level.
* Measured, development deck div_tb (output period against N input periods over four output
*   periods, after two left out; input through two kit inverters; out loaded by a kit INVx1 and
*   2 fF):
*   tt, ff_hot, ss_cold: N = 8 and 13 divide right at 1.0, 3.0 and 5.5 GHz; duty 50.0 % (N = 8),
*     30.8 % (N = 13) at all three.
*   Supply at 3 GHz: tt 11.9 uA, 8.3 uW (N = 8); 9.7 uA, 6.8 uW (N = 13). ff_hot 14.3 uA, 10.5 uW
*     (N = 8). ss_cold 10.7 uA, 7.1 uW (N = 8). The input clock's own buffer is not counted.
* Range (scratch sweeps of the same circuit and drivers, 1 ps step; divides right at every
*   frequency tried, N = 8 and 13 unless said):
*   tt: 1.0 to 5.5 GHz (the development deck only).
*   ss_cold: 1.0 to 10 GHz (the highest tried).
*   ss_hot: 1.0 to 7 GHz (the highest tried).
*   ff_cold: 1.0 to 7 GHz (the highest tried).
*   ff_hot: 0.25 GHz (the lowest tried, N = 8; 0.5 GHz also right at N = 8) to 5.5 GHz.
*   The lowest frequency at ff_hot (the leakage limit) lies below 0.25 GHz; it was not found.
* Start: the chain has no DC operating point at every corner (nodes held by leakage alone):
*   decks that hold it start the transient from zero (uic); .nodeset on z1 and zm did not help
*   (tried at ss_cold).
.subckt div ck n0 n1 n2 en out vdd vss
Nrn rst en vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ rst = not en: static, rvt for its leakage
Nrp rst en vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ rst inverter pull-up
X0 ck n0 mo1 mo0 o0  rst vdd vss div23 $ first cell: input clock, swallows one input period (n0)
X1 o0 n1 mo2 mo1 o1  rst vdd vss div23 $ second cell: swallows one period of o0 = 2 input periods (n1)
X2 o1 n2 vdd mo2 out rst vdd vss div23 $ last cell: modin high, swallows 4 input periods (n2)
Cw_rst rst vss {cw*cscale}
Cw_o0  o0  vss {cw*cscale}
Cw_o1  o1  vss {cw*cscale}
Cw_mo0 mo0 vss {cw*cscale}
Cw_mo1 mo1 vss {cw*cscale}
Cw_mo2 mo2 vss {cw*cscale}
.ends div
