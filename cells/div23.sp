* div23: 2/3 cell of the modular divider chain, true single-phase clock (TSPC) logic.
* Ports: ck (input clock, full rail), p (program bit, 1 = may divide by 3), modin (from the next
*   cell's modout; tie high in the last cell), modout (to the previous cell's modin), out (Q1,
*   buffered: clocks the next cell), rst (VDD level, high while the IP is off: Q1 to 0), vdd, vss.
* Function, on rising ck edges. State Q1 (out) and M (modout):
*   Q1' = NOR(Q1, M & p)     (FF1)      M' = Q1 & modin     (FFm)
*   A cycle is Q1 = 1 for one ck period, then 0 for one (divide by 2) or, when modin was high at
*   the end of the Q1 = 1 period and p = 1, for two (divide by 3). modout is high for exactly one
*   ck period per output cycle when modin is, so the previous cell swallows once per chain cycle.
*   Both flip-flop outputs (z1 = Q1, zm = M) are never high on two edges in a row, so the TSPC
*   third stage's dip (both pull-down devices on while y is still precharged) never occurs on a
*   high output: the cell makes no glitch on out or modout.
* Flip-flop (positive edge, 9 devices plus the logic in its first stage):
*   stage 1 x = !f(inputs) while ck = 0 (pull-ups in series with a ck PMOS), stage 2 y = !x
*   evaluated while ck = 1 (precharged high while ck = 0), stage 3 z = !y while ck = 1.
* Devices: rvt throughout. Leakage per fin at |Vgs| = 0.05 V, tt 25 C (gmid table): slvt 7 nA,
*   lvt 0.7 nA, rvt 0.05 nA. The dynamic nodes (x, y: about 0.3 fF) must hold for a whole phase of
*   the slowest cell's clock (2 ns at 1 GHz in, N = 8) at ff_hot, where leakage is tens of times
*   the 25 C figure (estimate): rvt keeps the droop small. FO4 delay at 0.70 V (delay
*   table): lvt 9.7 ps, rvt 11.6 ps; rvt still divides at 10 GHz at ss_cold (scratch sweep).
* Keepers: each third-stage output (z1, zm) has a weak inverter back from its buffer (two 1-fin
*   rvt in series each way, about a quarter of the stage-3 drive), so the flip-flop outputs are
*   static while ck = 0 however slow the clock (the last cell's phases are 4 to 6 input periods
*   long). They do not make the cell's DC point solvable at every corner (see the note on the
*   DC start): benches start the transient from zero.
* Budget: chain of three cells <= 0.6 mW at 3 GHz, tt (architecture power budget).
* Devices: 42. Measured in the chain only (development deck div_tb): figures in the header of
*   the chain, subcircuit div.
.subckt div23 ck p modin modout out rst vdd vss
* --- FF1: x1 = !(Q1 | M & p) while ck = 0; z1 = Q1 after the edge -------------------------
N1b  t1a out  vdd vdd pmos_rvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ Q1 pull-up, 3 fins: stack of three
N1c  t1b modout t1a vdd pmos_rvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ M pull-up (parallel with p), 3 fins: stack of three
N1d  t1b p    t1a vdd pmos_rvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ p pull-up, same as M
N1a  x1  ck   t1b vdd pmos_rvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ clock gate next to x1 (charge of t1a/t1b can't reach x1 while ck = 1); 3 fins: x1 rises in one phase at 7 GHz, ss_cold
N1e  x1  out  vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ Q1 pull-down: one fin is quick enough, keeps the ck load low
N1f  x1  p    t1f vss nmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ M & p pull-down, stack of two, 2 fins; p (static) next to x1 so with p = 0 the stack's inner node can't share charge onto x1
N1g  t1f modout vss vss nmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ M of the same stack, at the foot
N1h  y1  ck   vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ precharge of y1: a whole half period to do it, 1 fin
N1i  y1  x1   t1i vss nmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ evaluation, stack of two: 2 fins (critical: y1 must fall before z1's pull-down acts)
N1j  t1i ck   vss vss nmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ clocked foot of the evaluation
N1k  z1  y1   vdd vdd pmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ z1 pull-up: drives the output inverter, 2 fins
N1l  z1  y1   t1l vss nmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ z1 pull-down, stack of two: 2 fins
N1m  t1l ck   vss vss nmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ clocked foot
Nrs  z1  rst  vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ reset (rst high while the IP is off): pulls Q1 low against the keeper alone (ck is low then), so out falls and the next cell's clock stops low, where every TSPC node is driven; 1 fin rvt: its off leakage on z1 is under 1 % of the keeper's hold
N1n  q1b z1   vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ static copy of Q1 (inverted), 1+1 fins: loads z1 lightly
N1o  q1b z1   vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as above
Nk1a z1  q1b  tk1a vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ keeper of z1 (weak inverter back from q1b), stack of two 1-fin rvt: holds Q1 while ck = 0 against leakage, 1/4 of the stage-3 drive
Nk1b tk1a q1b vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as above
Nk1c z1  q1b  tk1c vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as above, pull-down half
Nk1d tk1c q1b vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as above
N1p  out q1b  vdd vdd pmos_rvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ out driver: next cell's clock (8 gates) or 3 fF of div_clk load, 3+3 fins
N1q  out q1b  vss vss nmos_rvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ as above
* --- FFm: xm = !(Q1 & modin) = q1b | !modin while ck = 0; zm = M after the edge --------------
N2a  mib modin vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ modin inverter: static, off the critical path, 1+1 fins
N2b  mib modin vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as above
N2d  t2a q1b  vdd vdd pmos_rvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ q1b pull-up, stack of three (NOR of q1b and !modin): 3 fins
N2e  t2b mib  t2a vdd pmos_rvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ !modin pull-up, stack of three
N2c  xm  ck   t2b vdd pmos_rvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ clock gate next to xm, as in FF1
N2f  xm  q1b  vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ pull-downs in parallel: 1 fin each
N2g  xm  mib  vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as above
N2h  ym  ck   vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ precharge of ym, 1 fin
N2i  ym  xm   t2i vss nmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ evaluation, stack of two: 2 fins
N2j  t2i ck   vss vss nmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ clocked foot
N2k  zm  ym   vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ zm pull-up: one inverter load, 1 fin
N2l  zm  ym   t2l vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ zm pull-down, stack of two: 1 fin (light load)
N2m  t2l ck   vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ clocked foot
N2n  mob zm   vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ buffer of M: keeps the dynamic zm off the wire, 1+1 fins
N2o  mob zm   vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as above
Nk2a zm  mob  tk2a vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ keeper of zm, as for z1
Nk2b tk2a mob vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as above
Nk2c zm  mob  tk2c vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as above
Nk2d tk2c mob vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as above
N2p  modout mob vdd vdd pmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ modout driver: this cell's FF1 and the previous cell's FFm input, 2+2 fins
N2q  modout mob vss vss nmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ as above
* --- wire loads of the local nets ---------------------------------------------------------
Cw_t1a t1a vss {cw*cscale}
Cw_t1b t1b vss {cw*cscale}
Cw_t1f t1f vss {cw*cscale}
Cw_x1  x1  vss {cw*cscale}
Cw_y1  y1  vss {cw*cscale}
Cw_t1i t1i vss {cw*cscale}
Cw_z1  z1  vss {cw*cscale}
Cw_t1l t1l vss {cw*cscale}
Cw_q1b q1b vss {cw*cscale}
Cw_mib mib vss {cw*cscale}
Cw_t2a t2a vss {cw*cscale}
Cw_t2b t2b vss {cw*cscale}
Cw_xm  xm  vss {cw*cscale}
Cw_ym  ym  vss {cw*cscale}
Cw_t2i t2i vss {cw*cscale}
Cw_zm  zm  vss {cw*cscale}
Cw_t2l t2l vss {cw*cscale}
Cw_mob mob vss {cw*cscale}
Cw_tk1a tk1a vss {cw*cscale}
Cw_tk1c tk1c vss {cw*cscale}
Cw_tk2a tk2a vss {cw*cscale}
Cw_tk2c tk2c vss {cw*cscale}
.ends div23
