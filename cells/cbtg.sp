* cbtg: complementary bootstrapped transmission gate between vf and vc: the loop filter's
*   third-pole resistor R3 (with C3 in lf) and the loop switch SW1 (the architecture, Blocks; the
*   design review, R4, R11, R14 and R15; the technique: Han et al., "Switched-loop filter for
*   automatically frequency-calibrated phase-locked loops", Microelectronics Journal 44 (2013),
*   sections 3 and 4).
* Ports: vf (the pump's filter node), vc (C3 and the regulator's input), close (VDD level:
*   1 = conduct, 0 = both halves off and held off), pa (the refresh state from cbtg_clk, toggled
*   at each falling edge of ref), pb (close as cbtg_clk took it while ref was high), vdd, vss.
* Job: R3 = MN || MP with |Vgs| = VDD at any vf: MN's gate gm = vf + VDD, MP's gate gp = vf - VDD.
*   These cards show no body effect: one fin's Ron at |Vgs| = VDD is the same over vf 0.15 to
*   0.55 V (own op sweep, slvt: N 4928 / 6606 / 4013 ohm, P 6518 / 9589 / 5002 ohm at tt / ss_hot /
*   ff_cold). The boosts are kept by bootstrap capacitors refreshed once a reference cycle, two a
*   half used in turn and swapped break before make at ref's falling edge, 2 ns from the pump pulses
*   (R4): both halves conduct at every instant and R3 does not step within a cycle.
* Built for this kit (R14): one well layer, no deep n-well; every NMOS body is vss; a PMOS well is
*   vdd or gni. Node classes:
*   - boosted (above VDD): gni = vf + VDD (the N half's supply, held on CRES in every state), gm,
*     the N capacitor tops tna/tnb (VDD idle, VDD + vf boosted), the recharge kicks hna/hnb (VDD to
*     2 VDD), and qa/qb, ka/kb, hka/hkb, fz (gni less VDD to gni). They meet NMOS n+ (body vss),
*     gates, capacitor plates, and PMOS whose well is gni, the highest node of the domain.
*   - negative: gp (vf - VDD closed, vf open), the P capacitor bottoms lpa/lpb (0 idle, vf - VDD
*     boosted), the kicks npa/npb and mpa/mpb (-VDD to 0; mp parked at vf while open). They meet
*     only PMOS p+ (wells at vdd), gates and capacitor plates.
*   - no node spans more than about VDD to anything it meets. "Terminals" is read as gate, drain and
*     source: gm (up to VDD + vf) sits on NMOS gates over the substrate at 0 and gni, tna/tnb and
*     hna/hnb on NMOS n+ diffusions over it, as the architecture's fix has them; the body's
*     junctions are held by the no-forward-bias rule, not the 1.1 VDD one, and the worst
*     gate-to-body voltage is printed as information (below).
* N half (capacitors CNA, CNB): idle, the bottom sits on vss (NBVA/NBWA, a transmission gate whose
*   two edges cancel on the released plate) and the top on vdd through NRCA, an NMOS whose gate is
*   kicked to 2 VDD (CKHA; NKHA/NKHB hold the kick nodes at VDD). Boosted, the bottom sits on vf
*   (NBTA1-2) and the top at vf + VDD; NSWA (PMOS, well gni) joins it to gni while its gate qa is
*   kicked down from gni by VDD (CKQA; NKQA/NKQB restore). CRES holds gni - vf at VDD across the
*   swap's dead time. gm is pulled to gni by NGA or NGB, whose gates are kicked down in turn while
*   close and pb are high (they change over together mid-swap, so their edges cancel on gm; CGV
*   steadies it), and to vf by the setter NLS1 while open (its gate sx is VDD then). While open the
*   holders NHKA/NHKB (through 2 Mohm) keep the idle kick nodes at gni as gni follows vf.
* P half (capacitors CPA, CPB): gp = fz - V(CZ). fz = vf while closed and gni while open (NFZ1-2
*   from gm), so CZ lifts gp to vf when the gate opens and carries it to vf - VDD when it closes;
*   NPK parks gp at vf while open (pk falls slowly, so fz lifts gp before the park holds it). Idle,
*   a capacitor's top sits on vdd (NUVA/NUWA) and its bottom on vss through NLVA, a PMOS whose gate
*   is kicked to -VDD (CKNA; NKNA/NKNB hold 0). Boosted, the top sits on vf (NUTA1-2) and the
*   bottom at vf - VDD; NSPA (PMOS, well vdd) joins it to gp while its gate mpa is kicked to -VDD.
*   The joint carries only what leaks from gp: CZ holds gp, the refresh keeps CZ's charge.
* Sequence (12 rvt inverters from pa; the chain takes 411 ps at tt, 282 ps at ff_cold, 587 ps at
*   ss_cold and 628 ps at ss_hot, from the cold-start runs): for the capacitor coming into use,
*   recharge kick off (1 to 2 delays), plates leave their rails (2 to 3), boost (3 to 4); the other
*   breaks (5 to 6); the new one makes (8 to 9); the old one unboosts (9 to 10), its plates return
*   (10 to 11) and its recharge kick comes on (11 to 12).
* close: the N gate follows en = close and pb, the P joints enp = close and pbd (pb delayed about
*   0.2 ns); g = close or pbd drives the setter, the park and fz. Opening: both breaks at once, then
*   gm and gp to vf (Vgs = 0 on both halves). Closing: gm up at once, then CZ carries gp down, then
*   the P joint makes. The refresh runs on while open: gni and CZ stay charged, so the gate is back
*   at the first reference cycle (ron_after_close below).
* Sizes: MN 7 slvt fins and MP 1 (N carries about 90 %: slvt NMOS has the least Ron spread over the
*   corners, ss_hot / ff_cold 1.65 against 1.92 for PMOS), about 640 ohm at tt, so that with C3, the
*   regulator's input and the wires the pole's two extreme corners sit 11 % and 8 % inside 100 and
*   250 MHz. Bootstrap capacitors 100 fF (a few fF of gate and wire on each boost: under 1 % of
*   VDD), CRES 30 fF, CZ 50 fF (gp's parasitics about 1 fF: CZ lifts it by 98 % of fz's step), kick
*   capacitors 5 fF against about 0.4 fF (kicks of 0.93 VDD). Static-off devices whose leakage
*   reaches vf, gni or gp are rvt.
* Budget: part of the 0.3 mW of PFD/CP/gate/hold/bias. With cbtg_clk, 4.6 uA from vdd (3.2 uW) at tt
*   closed, vf 0.35 V; it also takes 0.35 uA on average from vf and vc (the parasitics of the
*   plates that move to vf, and what gni spends), which the pump makes up each cycle (a dev run,
*   gate, clock and capacitors only, 120 to 200 ns; other corners not run).
* Devices: 172 FinFETs (282 fins), 32 capacitors (555 fF: 4 x 100, 50, 30, 10 x 5 and 16 small),
*   2 resistors of 2 Mohm, 86 wire loads.
* Measured (benches/cbtg.py through `signoff sim`, schematic, the pre-layout models; ron_var over vf
*   0.15 to 0.55 V at the worst instant of the cycle; poles from the worst instants and, in
*   brackets, the cycle means; stress and forward bias over the refresh at every level and a 768 ns
*   close low, from 40 ns after power-up; hold errors at the first count, 160 ns, where vf is the
*   hold cell's, the gate being open):
*   corner   ron_var %  Ron mean  pole MHz min-max (means)  stress VDD  fwd mV  vf/vc err mV
*   tt        1.81 (0.54)   637   164.4-167.4 (165.6-166.5)    1.040     32.9   -47.3 / +0.1
*   ss_cold   1.56 (0.74)   748   128.2-130.2 (128.8-129.7)    1.049     31.5   -55.6 / -0.4
*   ss_hot    1.67 (0.90)   863   111.0-112.9 (111.5-112.5)    1.028     33.5   -61.1 / -2.2
*   ff_cold   2.86 (0.34)   515   222.9-229.3 (226.4-227.1)    1.045     35.4   -34.2 / +1.2
*   ff_hot    2.35 (0.39)   587   196.1-200.7 (198.6-199.4)    1.035     37.8   -36.6 / +0.6
*   Gate to body at most 1.95 VDD (NRCA, NKHA: gates at 2 VDD over the substrate). At the close
*   (768 ns) vf is -13 to +2 mV and vc -1.4 to +1.3 mV from the hold voltage; Ron in the first
*   reference cycle after 768 ns of close low is within 0.9 % of its steady value in the mean and
*   2.0 % at the worst instant. C3 with the regulator's input and the wires: 1.36 pF (ff) to
*   1.65 pF (ss), of which the regulator's input 36 to 41 fF. wall_s 481 to 565 s a corner, over
*   the 4 min aimed at.
*   Power-up (0 to 40 ns, outside the rows, information): up to 1.28 VDD across a device and
*   421 mV forward on p+ diffusions in gni's well (NSWA/NSWB, NKKA) before the boosts are set up.
* Not run: layout or extraction; mismatch or noise of the gate; a run at 2 x the wire loads; the
*   gate with the whole loop (the loop model's bench takes fit() and hold()); power but at tt.
.subckt cbtg vf vc close pa pb vdd vss
* ==== the switches (R3) ========================================================================
NMN   vf gm vc vss nmos_slvt l=20n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=4.46e-07 pdej=4.46e-07 $ R3 N half: gate gm = vf + VDD while closed, Vgs = VDD at any vf
NMP   vf gp vc vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ R3 P half: gate gp = vf - VDD while closed, Vsg = VDD at any vf
* ==== phase chain: twelve rvt inverters from pa (the state, toggled at each refresh) ===========
NI1n  i1 pa vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ delay stage, about 40 ps into 1 fF at tt
NI1p  i1 pa vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ delay stage
NI2n  i2 i1 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ delay stage
NI2p  i2 i1 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ delay stage
NI3n  i3 i2 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ delay stage
NI3p  i3 i2 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ delay stage
NI4n  i4 i3 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ delay stage
NI4p  i4 i3 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ delay stage
NI5n  i5 i4 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ delay stage
NI5p  i5 i4 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ delay stage
NI6n  i6 i5 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ delay stage
NI6p  i6 i5 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ delay stage
NI7n  i7 i6 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ delay stage
NI7p  i7 i6 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ delay stage
NI8n  i8 i7 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ delay stage
NI8p  i8 i7 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ delay stage
NI9n  i9 i8 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ delay stage
NI9p  i9 i8 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ delay stage
NI10n i10 i9 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ delay stage
NI10p i10 i9 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ delay stage
NI11n i11 i10 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ delay stage
NI11p i11 i10 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ delay stage
NI12n i12 i11 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ delay stage
NI12p i12 i11 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ delay stage
CD1  i1 vss {1f*cscale}                        $ delay load
CD2  i2 vss {1f*cscale}                        $ delay load
CD3  i3 vss {1f*cscale}                        $ delay load
CD4  i4 vss {1f*cscale}                        $ delay load
CD5  i5 vss {1f*cscale}                        $ delay load
CD6  i6 vss {1f*cscale}                        $ delay load
CD7  i7 vss {1f*cscale}                        $ delay load
CD8  i8 vss {1f*cscale}                        $ delay load
CD9  i9 vss {1f*cscale}                        $ delay load
CD10 i10 vss {1f*cscale}                       $ delay load
CD11 i11 vss {1f*cscale}                       $ delay load
CD12 i12 vss {1f*cscale}                       $ delay load
* ==== phases (k = delay index; S = pa) ==========================================================
* rB = AND(i1, i11): B recharges while S = 0, off at 1 and on again at 11 delays
NRB1  rbb i1 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ NAND pull-up; rbb drives the P half's B recharge kick (5 fF)
NRB2  rbb i11 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ NAND pull-up
NRB3  rbb i1 nrb vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ NAND pull-down stack
NRB4  nrb i11 vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ NAND pull-down stack
NRB5  rb rbb vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ rb drives the N half's B recharge kick (5 fF)
NRB6  rb rbb vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ inverter
* rA = AND(i2, i12): A recharges while S = 1
NRA1  rab i2 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ as NRB1
NRA2  rab i12 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ as NRB2
NRA3  rab i2 nra vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ as NRB3
NRA4  nra i12 vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ as NRB4
NRA5  ra rab vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ as NRB5
NRA6  ra rab vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ as NRB6
* vB = NOR(i2, i10): B's plates leave their rails at 2 delays and return at 10; vA = NOR(i3, i11)
NVB1  nvb i2 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ NOR pull-up stack
NVB2  vb i10 nvb vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ NOR pull-up stack
NVB3  vb i2 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ NOR pull-down
NVB4  vb i10 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ NOR pull-down
NVB5  vbb vb vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ complement for the transmission gates
NVB6  vbb vb vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ complement
NVA1  nva i3 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ as NVB1
NVA2  va i11 nva vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ as NVB2
NVA3  va i3 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as NVB3
NVA4  va i11 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as NVB4
NVA5  vab va vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as NVB5
NVA6  vab va vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as NVB6
* dB = NAND(i3, i9): B boosted from 3 delays after S rises to 9 after it falls
NDB1  db i3 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ NAND pull-up
NDB2  db i9 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ NAND pull-up
NDB3  db i3 ndb vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ NAND pull-down stack
NDB4  ndb i9 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ NAND pull-down stack
NDB5  dbb db vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ complement for the transmission gates
NDB6  dbb db vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ complement
* dA = NAND(i4, i10)
NDA1  da i4 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as NDB1
NDA2  da i10 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as NDB2
NDA3  da i4 nda vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ as NDB3
NDA4  nda i10 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ as NDB4
NDA5  dab da vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as NDB5
NDA6  dab da vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as NDB6
* connect: cab = NAND(i5, i9) low while A connects (5 delays after S rises it breaks, 9 after it
* falls it makes); cbb = NAND(i6, i8): B breaks 6 after S falls, makes 8 after S rises
NCA1  cab i5 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ NAND pull-up: drives the N connect kick of A (5 fF)
NCA2  cab i9 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ NAND pull-up
NCA3  cab i5 nca vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ NAND pull-down stack
NCA4  nca i9 vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ NAND pull-down stack
NCB1  cbb i6 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ as NCA1
NCB2  cbb i8 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ as NCA2
NCB3  cbb i6 ncb vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ as NCA3
NCB4  ncb i8 vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ as NCA4
* N gate and P connect, only while close and pb (close as the clock latched it) are both high
NEN1  enb close vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ NAND(close, pb), static
NEN2  enb pb vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ NAND pull-up
NEN3  enb close nen vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ NAND pull-down stack
NEN4  nen pb vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ NAND pull-down stack
NEN5  en enb vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ en = close and pb
NEN6  en enb vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ inverter
* N gate: kag = NAND(i6b, en), kbg = NAND(i6, en): GA and GB change over together, mid-swap, so
* their gate edges cancel on gm, which is never left floating
NI6B  i6b i6 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ i6b = not i6, one gate delay later
NI6C  i6b i6 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ inverter
NKA1  kag i6b vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ NAND pull-up: drives GA's kick (5 fF)
NKA2  kag en vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ NAND pull-up
NKA3  kag i6b nka vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ NAND pull-down stack
NKA4  nka en vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ NAND pull-down stack
NKB1  kbg i6 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as NKA1, for GB
NKB2  kbg en vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as NKA2
NKB3  kbg i6 nkb vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ as NKA3
NKB4  nkb en vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ as NKA4
* the P connect waits for pbd (pb delayed, about 0.2 ns): after close rises the N gate comes on,
* fz falls and carries gp down first; its kick fires only with gp already low
NEP1  enpb close vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ NAND(close, pbd), static
NEP2  enpb pbd vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ NAND pull-up
NEP3  enpb close nep vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ NAND pull-down stack
NEP4  nep pbd vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ NAND pull-down stack
NEP5  enp enpb vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ enp = close and pbd
NEP6  enp enpb vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ inverter
NMA1  mag i5 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ NAND3(i5, i9, enp): drives the P connect kick of A (5 fF)
NMA2  mag i9 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ NAND3 pull-up
NMA3  mag enp vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ NAND3 pull-up
NMA4  mag i5 nma1 vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ NAND3 pull-down stack of three
NMA5  nma1 i9 nma2 vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ NAND3 pull-down stack
NMA6  nma2 enp vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ NAND3 pull-down stack
NMB1  mbg i6 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ NAND3(i6, i8, enp), as NMA1
NMB2  mbg i8 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ as NMA2
NMB3  mbg enp vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ as NMA3
NMB4  mbg i6 nmb1 vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ as NMA4
NMB5  nmb1 i8 nmb2 vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ as NMA5
NMB6  nmb2 enp vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ as NMA6
* close sequence: g = close OR pb delayed (rises with close, falls a refresh plus ~0.2 ns after it)
NPB1  pbb pb vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ pbb = not pb
NPB2  pbb pb vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ inverter
NPB3  pbd pbb vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ pbd = pb delayed
NPB4  pbd pbb vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ inverter
NPB5  pbdb pbd vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ pbdb = not pbd, for pbn's transmission gate
NPB6  pbdb pbd vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ inverter
CPB1  pbb vss {3f*cscale}                      $ delay load, about 0.1 ns
CPB2  pbd vss {3f*cscale}                      $ delay load
NG1   gbx close vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ NOR(close, pbd) pull-up stack
NG2   gb pbd gbx vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ NOR pull-up stack
NG3   gb close vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ NOR pull-down
NG4   gb pbd vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ NOR pull-down
NG5   g gb vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ g = close or pbd
NG6   g gb vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ inverter
* ---- levels between 0 and vf: pbn (P connect-kick base) and pk (P park switch gate) ----------
NBN1  pbn pbdb vf vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ pbn = vf while pb = 0 (gate open): transmission gate from vf
NBN2  pbn pbd vf vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ transmission gate
NBN3  pbn pbd vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ pbn = 0 while pb = 1
NPK1  pk g vf vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ pk = vf while g = 1 (park off): transmission gate from vf
NPK2  pk gb vf vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ transmission gate
NPK3  pk gb vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ pk = 0 while g = 0 (park on): rvt 1 fin into CPK, so pk falls over some hundreds of ps and fz has lifted gp before the park holds it
* ---- a level between vf and VDD: sx, the gate of gm's setter ---------------------------------
NSX1  sx g vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ sx = VDD while g = 0: sets gm to vf
NSX2  sx g vf vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ sx = vf while g = 1: transmission gate to vf
NSX3  sx gb vf vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ transmission gate
* ==== N half: gni = vf + VDD, always kept by capacitors A and B ==================================
CRES  gni vf {30f*cscale}                     $ holds gni - vf = VDD between refreshes and across the swap's dead time
NGNI  vdd vdd gni vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ power-up: holds gni near VDD - Vt until the first boost; off (Vgs 0) once gni > VDD
* capacitor A
CNA   tna bna {100f*cscale}                    $ bootstrap capacitor A, recharged to VDD while idle
NBVA  bna va vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ bottom to vss while recharging
NBWA  bna vab vss vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ its complement: the two gates' edges cancel on the released plate
NBTA1 bna da vf vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ bottom to vf while boosted: transmission gate
NBTA2 bna dab vf vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ transmission gate
NRCA  vdd hna tna vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ top to vdd while recharging; gate kicked to 2 VDD
CKHA  hna ra {5f*cscale}                       $ recharge kick of A
NKHA  vdd hnb hna vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ holds hna at VDD while B's kick is up
NSWA  tna qa gni gni pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ top to gni while connected: gate kicked to gni - VDD
CKQA  qa cab {5f*cscale}                       $ connect kick of A
NKQA  qa qb gni gni pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ holds qa at gni while B is connected
* capacitor B
CNB   tnb bnb {100f*cscale}                    $ as CNA
NBVB  bnb vb vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ as NBVA
NBWB  bnb vbb vss vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ its complement: the two gates' edges cancel on the released plate
NBTB1 bnb db vf vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ as NBTA1
NBTB2 bnb dbb vf vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ as NBTA2
NRCB  vdd hnb tnb vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ as NRCA
CKHB  hnb rb {5f*cscale}                       $ as CKHA
NKHB  vdd hna hnb vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as NKHA
NSWB  tnb qb gni gni pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ as NSWA
CKQB  qb cbb {5f*cscale}                       $ as CKQA
NKQB  qb qa gni gni pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as NKQA
* ---- the N gate gm: pulled up to gni by GA or GB, whose gates are kicked down from gni by VDD at
* ---- each make while closed (kag, kbg); held at vf by the setter while open; fz its complement -
CGV   gm vf {3f*cscale}                        $ steadies gm through GA/GB's changeover (their gate edges part-cancel on it)
CKKA  ka kag {5f*cscale}                       $ kick of GA's gate
CKKB  kb kbg {5f*cscale}                       $ kick of GB's gate
NGA   gm ka gni gni pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ gm to gni in one half of each cycle while closed (Vsg = VDD)
NGB   gm kb gni gni pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ gm to gni while B is connected; one or the other always, but for the dead time
NKKA  ka kb gni gni pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ holds ka at gni while kb is kicked
NKKB  kb ka gni gni pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ holds kb at gni while ka is kicked
NHKA  hka gm gni gni pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ holder, on while open (gm = vf): keeps ka at gni as gni follows vf while the kicks are stopped; off while closed. On the gni side, so its p+ node hka is tied to gni or, through RHKA, to ka: never above gni
RHKA  hka ka {2meg*rscale}                   $ limits the holder to 0.5 uA a volt: ka follows gni within about 12 ns (2 Mohm, about 6 fF on ka), yet the first kick at close loses only about 10 mV to it in the 0.2 ns before gm turns it off
NHKB  hkb gm gni gni pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as NHKA, for kb
RHKB  hkb kb {2meg*rscale}                   $ as RHKA
NLS1  gm sx vf vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ setter: gm to vf while open (also at power-up), against nothing once the kicks stop
NFZ1  fz gm gni gni pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ fz = gni while gm = vf (gate open)
NFZ2  fz gm vf vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ fz = vf while gm = gni
* ==== P half: gp = fz - VDD, Cz kept at VDD by capacitors A and B ==============================
CZ    fz gp {50f*cscale}                       $ gp rides on fz: vf - VDD while closed, vf while open
CPK   pk vss {4f*cscale}                       $ slows pk's fall with NPK3
NPK   gp pk vf vdd pmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ park: gp to vf while the gate is open (Vsg = vf); closed it sits at Vgs 0 and Vds = VDD, rvt for its leakage into gp
* capacitor A
CPA   upa lpa {100f*cscale}                    $ bootstrap capacitor A of the P half
NUVA  upa vab vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ top to vdd while recharging
NUWA  upa va vdd vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ its complement: the two gates' edges cancel on the released plate
NUTA1 upa da vf vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ top to vf while boosted: transmission gate
NUTA2 upa dab vf vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ transmission gate
NLVA  lpa npa vss vdd pmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ bottom to vss while recharging; gate kicked to -VDD
CKNA  npa rab {5f*cscale}                      $ recharge kick of A (falls with rab)
NKNA  npa npb vss vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ holds npa at 0 while B's kick is down
NSPA  lpa mpa gp vdd pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ bottom to gp while connected; gate kicked to -VDD
CKMA  mpa mag {5f*cscale}                      $ connect kick of A
NKMA  xma mpb pbn vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ holds mpa at pbn while B is connected
NKMA2 mpa vss xma vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ second of the stack, gate at vss: splits vf + VDD when mpa is parked at vf and mpb is kicked
NPUA  mpa vss pbn vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ pulls mpa to pbn = vf while the gate is open
* capacitor B
CPB   upb lpb {100f*cscale}                    $ as CPA
NUVB  upb vbb vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ as NUVA
NUWB  upb vb vdd vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ its complement: the two gates' edges cancel on the released plate
NUTB1 upb db vf vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ as NUTA1
NUTB2 upb dbb vf vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ as NUTA2
NLVB  lpb npb vss vdd pmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ as NLVA
CKNB  npb rbb {5f*cscale}                      $ as CKNA
NKNB  npb npa vss vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as NKNA
NSPB  lpb mpb gp vdd pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ as NSPA
CKMB  mpb mbg {5f*cscale}                      $ as CKMA
NKMB  xmb mpa pbn vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as NKMA
NKMB2 mpb vss xmb vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as NKMA2
NPUB  mpb vss pbn vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as NPUA
* ==== wire loads of the gate's nets ==============================================================
Cw_gm gm vss {cw*wgate*cscale}
Cw_gp gp vss {cw*wgate*cscale}
Cw_i1 i1 vss {cw*wgate*cscale}
Cw_i2 i2 vss {cw*wgate*cscale}
Cw_i3 i3 vss {cw*wgate*cscale}
Cw_i4 i4 vss {cw*wgate*cscale}
Cw_i5 i5 vss {cw*wgate*cscale}
Cw_i6 i6 vss {cw*wgate*cscale}
Cw_i7 i7 vss {cw*wgate*cscale}
Cw_i8 i8 vss {cw*wgate*cscale}
Cw_i9 i9 vss {cw*wgate*cscale}
Cw_i10 i10 vss {cw*wgate*cscale}
Cw_i11 i11 vss {cw*wgate*cscale}
Cw_i12 i12 vss {cw*wgate*cscale}
Cw_rbb rbb vss {cw*wgate*cscale}
Cw_nrb nrb vss {cw*wgate*cscale}
Cw_rb rb vss {cw*wgate*cscale}
Cw_rab rab vss {cw*wgate*cscale}
Cw_nra nra vss {cw*wgate*cscale}
Cw_ra ra vss {cw*wgate*cscale}
Cw_nvb nvb vss {cw*wgate*cscale}
Cw_vb vb vss {cw*wgate*cscale}
Cw_vbb vbb vss {cw*wgate*cscale}
Cw_nva nva vss {cw*wgate*cscale}
Cw_va va vss {cw*wgate*cscale}
Cw_vab vab vss {cw*wgate*cscale}
Cw_db db vss {cw*wgate*cscale}
Cw_ndb ndb vss {cw*wgate*cscale}
Cw_dbb dbb vss {cw*wgate*cscale}
Cw_da da vss {cw*wgate*cscale}
Cw_nda nda vss {cw*wgate*cscale}
Cw_dab dab vss {cw*wgate*cscale}
Cw_cab cab vss {cw*wgate*cscale}
Cw_nca nca vss {cw*wgate*cscale}
Cw_cbb cbb vss {cw*wgate*cscale}
Cw_ncb ncb vss {cw*wgate*cscale}
Cw_enb enb vss {cw*wgate*cscale}
Cw_nen nen vss {cw*wgate*cscale}
Cw_en en vss {cw*wgate*cscale}
Cw_i6b i6b vss {cw*wgate*cscale}
Cw_kag kag vss {cw*wgate*cscale}
Cw_nka nka vss {cw*wgate*cscale}
Cw_kbg kbg vss {cw*wgate*cscale}
Cw_nkb nkb vss {cw*wgate*cscale}
Cw_enpb enpb vss {cw*wgate*cscale}
Cw_pbd pbd vss {cw*wgate*cscale}
Cw_nep nep vss {cw*wgate*cscale}
Cw_enp enp vss {cw*wgate*cscale}
Cw_mag mag vss {cw*wgate*cscale}
Cw_nma1 nma1 vss {cw*wgate*cscale}
Cw_nma2 nma2 vss {cw*wgate*cscale}
Cw_mbg mbg vss {cw*wgate*cscale}
Cw_nmb1 nmb1 vss {cw*wgate*cscale}
Cw_nmb2 nmb2 vss {cw*wgate*cscale}
Cw_pbb pbb vss {cw*wgate*cscale}
Cw_pbdb pbdb vss {cw*wgate*cscale}
Cw_gbx gbx vss {cw*wgate*cscale}
Cw_gb gb vss {cw*wgate*cscale}
Cw_g g vss {cw*wgate*cscale}
Cw_pbn pbn vss {cw*wgate*cscale}
Cw_pk pk vss {cw*wgate*cscale}
Cw_sx sx vss {cw*wgate*cscale}
Cw_gni gni vss {cw*wgate*cscale}
Cw_tna tna vss {cw*wgate*cscale}
Cw_bna bna vss {cw*wgate*cscale}
Cw_hna hna vss {cw*wgate*cscale}
Cw_hnb hnb vss {cw*wgate*cscale}
Cw_qa qa vss {cw*wgate*cscale}
Cw_qb qb vss {cw*wgate*cscale}
Cw_tnb tnb vss {cw*wgate*cscale}
Cw_bnb bnb vss {cw*wgate*cscale}
Cw_ka ka vss {cw*wgate*cscale}
Cw_kb kb vss {cw*wgate*cscale}
Cw_hka hka vss {cw*wgate*cscale}
Cw_hkb hkb vss {cw*wgate*cscale}
Cw_fz fz vss {cw*wgate*cscale}
Cw_upa upa vss {cw*wgate*cscale}
Cw_lpa lpa vss {cw*wgate*cscale}
Cw_npa npa vss {cw*wgate*cscale}
Cw_npb npb vss {cw*wgate*cscale}
Cw_mpa mpa vss {cw*wgate*cscale}
Cw_xma xma vss {cw*wgate*cscale}
Cw_mpb mpb vss {cw*wgate*cscale}
Cw_upb upb vss {cw*wgate*cscale}
Cw_lpb lpb vss {cw*wgate*cscale}
Cw_xmb xmb vss {cw*wgate*cscale}
.ends cbtg
