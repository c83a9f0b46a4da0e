* cbtg: complementary bootstrapped transmission gate between vf and vc. It is the loop filter's
*   third-pole resistor R3 (with C3 in lf) and the loop switch SW1.
* Ports: vf (filter node driven by the pump), vc (C3 and the regulator input), close (VDD level:
*   1 = conduct, 0 = both halves off and held off), pa pb (refresh phases from cbtg_clk, never
*   both high: pa = 1 while the A capacitors are idle, pb = 1 while the B ones are), vdd, vss.
* Principle: an NMOS switch MN with gate gn = vf + VDD and a PMOS switch MP with gate
*   gp = vf - VDD, so both see |Vgs| = VDD at any vf and Ron stays flat (these FinFET cards show
*   no body effect: Ron per fin at |Vgs| = 0.92 VDD is the same within 0.01 % over vf 0.15 to
*   0.55 V, own op sweep). Each half has two bootstrap capacitors used in turn (A, B): the idle
*   one is recharged to VDD (N half: top tn* to vdd, bottom bn* to vss; P half: top tp* to vdd,
*   bottom lp* to vss) while the other holds the gate; once a reference cycle they swap, break
*   before make, so the gate never loses its boost and R3 never steps within a cycle.
* Per capacitor X of the N half: a status node snX = tnX (VDD + vf) while X is in use and 0 while
*   idle, made by an inverter that runs from tnX itself. snX drives the bottom switch (bnX to vf),
*   gates off the top recharge PMOS, and gates the OTHER capacitor's top-to-gn PMOS. So gn is
*   tied to a capacitor only while the other one is idle: while both are in use (the dead time
*   between pa and pb) both top PMOS sit at Vsg = 0 and gn holds its charge. The bottom
*   discharge (cnX) is self-timed: NOR(!pX, snX) rises only once snX is low. The P half is the
*   mirror image (spX = lpX = vf - VDD in use, VDD idle; NAND for the top recharge).
* Timing inside: pX -> 4 inverters -> N status, 3 -> P status, so the recharge switches (1 to
*   2 gate delays after pX falls) are off before a capacitor is boosted (4 to 5 delays).
* Wells: PMOS whose drain or source sit above VDD have their n-well on the boosted node (tn*,
*   gn). NMOS whose terminals sit below 0 V (lp*, sp*, gp, always while in use) have their body
*   on the negative node: on silicon these need an isolated p-well (deep n-well). The model
*   cards have no junction diodes, so simulation shows no junction leakage at any node below
*   0 V or above VDD; this is a schematic-level result. These excursions are not short: gp and
*   the in-use P-half bottom plates sit at vf - VDD for as long as the gate conducts.
* close = 0: cbtg_clk holds pa = pb = 0 (both capacitors of each half in use, no recharge), a
*   stack pulls gn to vss and another pulls gp to vdd; both top switches of each half then see
*   Vsg = 0 (Vgs = 0) and stay off, so the boosted capacitors do not fight the pulls.
* Sizes: Ron per fin at |Vgs| 0.92 VDD (own op sweep, slvt): N 5119 / 6941 / 4128 ohm and
*   P 6911 / 10274 / 5242 ohm at tt / ss_hot / ff_cold. N 4 fins plus a 2-stack trim leg and
*   P 4 fins give about 660 ohm at tt, 930 at ss_hot (with C3 1.62 pF: 106 MHz) and 520 at
*   ff_cold (1.32 pF: 232 MHz): the Ron spread ss_hot / ff_cold is 1.8 against 2.04 allowed, so tt is
*   set near the geometric middle.
*   slvt has the lowest threshold, hence the least Ron spread over corners. Bootstrap capacitors
*   100 fF: the gate, status and wire nodes they charge (a few fF) cost under 1 % of VDD
*   (gn - vf = 0.695 to 0.697 V at tt).
*   Leakage at the boosted nodes is kept down with rvt (0.04 nA a fin at 25 C, gmid table).
* Budget: part of the 0.2 mW of PFD/CP/gate/hold/bias.
* Devices: 66 transistors, 4 ideal bootstrap capacitors.
* Measured (cbtg_tb development deck: vf held at V, vc at V -/+ 5 mV in two copies, Ron sampled
*   at every 1 ps instant over two reference cycles, V = 0.15 to 0.55 V, refresh running):
*   tt      Ron mean 656.7 to 656.9 ohm (flat within 0.02 %), every instant 643 to 666 ohm
*           (3.5 %), third pole 163 to 168 MHz (C3 1.47 pF)
*   ss_hot  mean 915.0 to 915.1 ohm, every instant 893 to 945 ohm (5.8 %), pole 104 to 110 MHz
*   ss_cold mean 779.5 to 779.6 ohm, every instant 762 to 794 ohm (4.1 %), pole 124 to 129 MHz
*   ff_cold mean 521.9 to 522.1 ohm, every instant 513 to 528 ohm (2.9 %), pole 228 to 235 MHz
*   ff_hot  mean 597.4 to 597.6 ohm, every instant 585 to 605 ohm (3.4 %), pole 199 to 206 MHz
*   close low (8 ns, V = 0.35 V): off resistance above 10 Gohm at tt and ss_cold, 0.5 Mohm at
*   ff_hot (slvt leakage); gn within 35 uV of vss and gp within 20 uV of vdd; back within 5 %
*   of Ron 0.10 to 0.16 ns after close rises. Not run: a close-low as long as the search
*   (about 0.8 us), during which the capacitors are not refreshed and droop by leakage, so the first cycle after close may
*   conduct less. The third pole uses C3 alone; the regulator's input (tens of fF) adds ~2 %.
*   The excursions are the swap, once a cycle, for some 50 ps (coupling of the status edges into
*   gn and gp, -2 to +3 %). gn - vf = 0.69 to 0.70 V and vf - gp = 0.69 to 0.70 V at tt.
*   Supply of two gates and one cbtg_clk: 3.7 to 4.0 uA at tt (about 2.7 uW).
.subckt cbtg vf vc close pa pb vdd vss
* ---- the switches (R3) -------------------------------------------------------------------
NMN  vf gn vc vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ R3 N half: 4 fins, 1280 ohm at Vgs 0.92 VDD, tt
NMT1 vf gn nt vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ trim leg, stack of two 1-fin devices (10 kohm): sets R3 between 4 and 5 fins
NMT2 nt gn vc vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ second of the trim stack
NMP  vf gp vc vdd pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ R3 P half: 4 fins, 1728 ohm; with the N half about 660 ohm
* ---- close: pull the gates off ------------------------------------------------------------
NCI1 closeb close vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ close inverter, minimum size (static signal)
NCI2 closeb close vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ close inverter
NCN1 gn closeb cn1 vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ gn pull-down, rvt stack of 2: gn is at VDD+vf when closed, low leak
NCN2 cn1 closeb vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ second of the stack
NCP1 gp close cp1 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ gp pull-up, rvt stack of 2: gp is at vf-VDD when closed, low leak
NCP2 cp1 close vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ second of the stack
* ---- phase delay chains, shared by both halves --------------------------------------------
NA1n pa1 pa vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ !pa: turns the N-bottom discharge off at once
NA1p pa1 pa vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ 1+1 fins: one NOR input and one inverter
NA2n pa2 pa1 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ delay stage
NA2p pa2 pa1 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ delay stage
NA3n pa3 pa2 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ !pa after 3 delays: P status input (1 = A in use)
NA3p pa3 pa2 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ delay stage
NA4n pa4 pa3 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ pa after 4 delays: N status input (1 = A idle)
NA4p pa4 pa3 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ delay stage
NB1n pb1 pb vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ same chain for B
NB1p pb1 pb vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ same chain for B
NB2n pb2 pb1 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ same chain for B
NB2p pb2 pb1 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ same chain for B
NB3n pb3 pb2 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ same chain for B
NB3p pb3 pb2 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ same chain for B
NB4n pb4 pb3 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ same chain for B
NB4p pb4 pb3 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ same chain for B
* ---- N half, capacitor A ------------------------------------------------------------------
CNA  tna bna {100f*cscale}                  $ bootstrap capacitor: 100 fF against ~3 fF of gate and status load
NSIAp sna pa4 tna tna pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ status inverter pull-up from the capacitor top: rvt, 1 fin (drives 3 gates)
NSIAn sna pa4 vss vss nmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ status pull-down: 2 fins overcome the pull-up while tna still sits at VDD+vf
NBOTA bna sna vf vss nmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ bottom to vf, Vgs = VDD when in use; 2 fins settle bna in ~50 ps
NCTA tna sna vdd tna pmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ top recharge to vdd while idle (gate low); off at Vsg 0 in use
NTOPA tna snb gn gn pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ top to gn while B is idle (snb low); Vsg 0 and off while B is in use. 1 fin: moves only gn's charge, and less gate coupling into gn
NCBA bna cna vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ bottom discharge while idle: 2 fins empty 100 fF x vf in < 0.3 ns
NRAa cna pa1 nra vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ cna = NOR(!pa, sna): rises only when pa is high and sna is low
NRAb nra sna vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ NOR series pull-up (gate up to VDD+vf: off)
NRAc cna pa1 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ NOR pull-down
NRAd cna sna vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ NOR pull-down
* ---- N half, capacitor B ------------------------------------------------------------------
CNB  tnb bnb {100f*cscale}                  $ as CNA
NSIBp snb pb4 tnb tnb pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as NSIAp
NSIBn snb pb4 vss vss nmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ as NSIAn
NBOTB bnb snb vf vss nmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ as NBOTA
NCTB tnb snb vdd tnb pmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ as NCTA
NTOPB tnb sna gn gn pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as NTOPA, gated by A's status
NCBB bnb cnb vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ as NCBA
NRBa cnb pb1 nrb vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as NRAa
NRBb nrb snb vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as NRAb
NRBc cnb pb1 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as NRAc
NRBd cnb snb vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as NRAd
* ---- P half, capacitor A (mirror: top tpa on vf side, bottom lpa on gp side) --------------
* lpa, spa and gp sit at vf - VDD (-0.55 to -0.15 V) while A is in use: no junction diode in
* the model cards, so no leakage shows there in simulation (isolated p-well on silicon).
CPA  tpa lpa {100f*cscale}                  $ bootstrap capacitor, as CNA
NSJAp spa pa3 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ status pull-up to VDD while idle (pa3 low)
NSJAn spa pa3 lpa lpa nmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ status pull-down to the capacitor bottom in use: 2 fins win the transition
NTPA tpa spa vf vdd pmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ top to vf in use, Vsg = VDD; off while idle (gate VDD, tpa at VDD)
NCLA lpa spa vss lpa nmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ bottom recharge to vss while idle; Vgs 0 and off in use
NBTA lpa spb gp gp nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ bottom to gp while B is idle (spb high); Vgs 0 and off while B is in use. 1 fin, as NTOPA
NCHA tpa cpa vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ top recharge to vdd while idle: 2 fins
NDAa cpa pa nda vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ cpa = NAND(pa, spa): falls only when pa is high and spa is high
NDAb nda spa vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ NAND series pull-down (gate down to vf-VDD: off)
NDAc cpa pa vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ NAND pull-up
NDAd cpa spa vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ NAND pull-up
* ---- P half, capacitor B ------------------------------------------------------------------
CPB  tpb lpb {100f*cscale}                  $ as CPA
NSJBp spb pb3 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as NSJAp
NSJBn spb pb3 lpb lpb nmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ as NSJAn
NTPB tpb spb vf vdd pmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ as NTPA
NCLB lpb spb vss lpb nmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ as NCLA
NBTB lpb spa gp gp nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as NBTA, gated by A's status
NCHB tpb cpb vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ as NCHA
NDBa cpb pb ndb vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as NDAa
NDBb ndb spb vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as NDAb
NDBc cpb pb vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as NDAc
NDBd cpb spb vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as NDAd
* ---- wire loads of the gate's nets -------------------------------------------------------
Cw_gn gn vss {cw*wgate*cscale}
Cw_nt nt vss {cw*wgate*cscale}
Cw_gp gp vss {cw*wgate*cscale}
Cw_closeb closeb vss {cw*wgate*cscale}
Cw_cn1 cn1 vss {cw*wgate*cscale}
Cw_cp1 cp1 vss {cw*wgate*cscale}
Cw_pa1 pa1 vss {cw*wgate*cscale}
Cw_pa2 pa2 vss {cw*wgate*cscale}
Cw_pa3 pa3 vss {cw*wgate*cscale}
Cw_pa4 pa4 vss {cw*wgate*cscale}
Cw_pb1 pb1 vss {cw*wgate*cscale}
Cw_pb2 pb2 vss {cw*wgate*cscale}
Cw_pb3 pb3 vss {cw*wgate*cscale}
Cw_pb4 pb4 vss {cw*wgate*cscale}
Cw_tna tna vss {cw*wgate*cscale}
Cw_bna bna vss {cw*wgate*cscale}
Cw_sna sna vss {cw*wgate*cscale}
Cw_cna cna vss {cw*wgate*cscale}
Cw_nra nra vss {cw*wgate*cscale}
Cw_tnb tnb vss {cw*wgate*cscale}
Cw_bnb bnb vss {cw*wgate*cscale}
Cw_snb snb vss {cw*wgate*cscale}
Cw_cnb cnb vss {cw*wgate*cscale}
Cw_nrb nrb vss {cw*wgate*cscale}
Cw_tpa tpa vss {cw*wgate*cscale}
Cw_lpa lpa vss {cw*wgate*cscale}
Cw_spa spa vss {cw*wgate*cscale}
Cw_cpa cpa vss {cw*wgate*cscale}
Cw_nda nda vss {cw*wgate*cscale}
Cw_tpb tpb vss {cw*wgate*cscale}
Cw_lpb lpb vss {cw*wgate*cscale}
Cw_spb spb vss {cw*wgate*cscale}
Cw_cpb cpb vss {cw*wgate*cscale}
Cw_ndb ndb vss {cw*wgate*cscale}
.ends cbtg
