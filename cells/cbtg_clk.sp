* cbtg_clk: refresh clock of the bootstrapped gate. Once a reference cycle, on the FALLING edge
*   of ref (2 ns after the rising edge at 250 MHz, far from the pump pulses, which sit within
*   about 200 ps of the rising edge in lock), a toggle flip-flop swaps which bootstrap capacitor
*   pair is idle; a non-overlap latch turns that into pa / pb that are never both high.
* Ports: ref (reference clock, full rail), close (1 = gate conducts and the refresh runs; 0 =
*   pa = pb = 0: no recharge, both capacitors of each half left on their halves), pa pb (1 =
*   the A / B capacitors are idle and recharge), vdd, vss.
* Flip-flop: static master-slave of transmission gates, clocked by ck = !ref (captures when ref
*   falls), its own inverted output fed back (toggle). Non-overlap: pa = NOR3(qb, pbd, closeb),
*   pb = NOR3(q, pad, closeb), each output buffered by two inverters; pad and pbd are pa and pb
*   through two loaded inverters, so the dead time (both low) is about 100 ps at tt.
* Sizes: lvt 1-fin logic (FO4 9.7 ps at 0.70 V, delay table) except the NOR3 pull-up stack
*   (3 fins, three in series) and the output inverters (2 fins: each drives about 1 fF in cbtg).
* Budget: a few uW (about 60 fF switched at 250 MHz).
* Devices: 50 transistors, 4 ideal delay-load capacitors.
* Measured (cbtg_tb development deck, tt, driving two cbtg): pa/pb change 65 to 70 ps after ref
*   falls, i.e. 2.07 ns after the rising edge where the pump pulses sit; dead time (both low)
*   about 130 ps; the swap in cbtg is over by 2.25 ns after the rising edge. close low holds
*   pa = pb = 0.
.subckt cbtg_clk ref close pa pb vdd vss
* ---- clock phases -----------------------------------------------------------------------
NK1n ck ref vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ ck = !ref: drives 4 TG gates, 1 fin
NK1p ck ref vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ ck = !ref
NK2n ckb ck vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ ckb = ref, delayed: complementary TG gates
NK2p ckb ck vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ ckb
NC1n closeb close vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ closeb: static, minimum size
NC1p closeb close vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ closeb
* ---- toggle flip-flop (D = qb) ---------------------------------------------------------
NT1n qb ckb m vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ master input TG, open while ck low (ref high)
NT1p qb ck m vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ master input TG
NI1n mb m vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ master inverter
NI1p mb m vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ master inverter
NI2n mf mb vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ master keeper inverter
NI2p mf mb vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ master keeper inverter
NT2n mf ck m vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ master keeper TG, closed while ck high
NT2p mf ckb m vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ master keeper TG
NT3n mb ck s vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ slave input TG, open while ck high (after ref falls)
NT3p mb ckb s vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ slave input TG
NI3n q s vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ slave inverter: q
NI3p q s vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ slave inverter: q
NI4n qb q vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ slave keeper inverter: qb, also the toggle input
NI4p qb q vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ slave keeper inverter
NT4n qb ckb s vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ slave keeper TG, closed while ck low
NT4p qb ck s vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ slave keeper TG
* ---- non-overlap: pa = NOR3(qb, pbd, closeb), pb = NOR3(q, pad, closeb) --------------------
NXa1 xa1 qb vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ NOR3 pull-up stack, 3 fins for three in series
NXa2 xa2 pbd xa1 vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ NOR3 pull-up stack (pb, delayed)
NXa3 na closeb xa2 vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ NOR3 pull-up stack
NXa4 na qb vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ NOR3 pull-down
NXa5 na pbd vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ NOR3 pull-down
NXa6 na closeb vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ NOR3 pull-down
NOa1n nab na vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ buffer 1: dead-time delay
NOa1p nab na vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ buffer 1
NOa2n pa nab vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ output inverter, 2 fins: about 1 fF of cbtg gates
NOa2p pa nab vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ output inverter
NXb1 xb1 q vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ as NXa1
NXb2 xb2 pad xb1 vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ as NXa2 (pa, delayed)
NXb3 nb closeb xb2 vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ as NXa3
NXb4 nb q vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as NXa4
NXb5 nb pad vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as NXa5
NXb6 nb closeb vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as NXa6
NOb1n nbb nb vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as NOa1n
NOb1p nbb nb vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as NOa1p
NOb2n pb nbb vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ as NOa2n
NOb2p pb nbb vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ as NOa2p
* ---- dead time: pa and pb reach the other NOR through two loaded rvt inverters ------------
* A capacitor coming into use needs about 40 ps (tt) to lift its bottom plate to vf; the one
* going idle must not release the gate before that (cbtg), so the dead time is about 100 ps.
NDa1n pa1 pa vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ delay inverter, rvt 1 fin: about 40 ps into 3 fF
NDa1p pa1 pa vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ delay inverter
NDa2n pad pa1 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ delay inverter
NDa2p pad pa1 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ delay inverter
CDa1 pa1 vss {3f*cscale}                     $ delay load: 3 fF sets about 40 ps a stage
CDa2 pad vss {3f*cscale}                     $ delay load
NDb1n pb1 pb vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as NDa1n
NDb1p pb1 pb vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as NDa1p
NDb2n pbd pb1 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as NDa2n
NDb2p pbd pb1 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as NDa2p
CDb1 pb1 vss {3f*cscale}                     $ as CDa1
CDb2 pbd vss {3f*cscale}                     $ as CDa2
* ---- wire loads -----------------------------------------------------------------------
Cw_ck ck vss {cw*cscale}
Cw_ckb ckb vss {cw*cscale}
Cw_closeb closeb vss {cw*cscale}
Cw_m m vss {cw*cscale}
Cw_mb mb vss {cw*cscale}
Cw_mf mf vss {cw*cscale}
Cw_s s vss {cw*cscale}
Cw_q q vss {cw*cscale}
Cw_qb qb vss {cw*cscale}
Cw_xa1 xa1 vss {cw*cscale}
Cw_xa2 xa2 vss {cw*cscale}
Cw_na na vss {cw*cscale}
Cw_nab nab vss {cw*cscale}
Cw_xb1 xb1 vss {cw*cscale}
Cw_xb2 xb2 vss {cw*cscale}
Cw_nb nb vss {cw*cscale}
Cw_nbb nbb vss {cw*cscale}
Cw_pa1 pa1 vss {cw*cscale}
Cw_pad pad vss {cw*cscale}
Cw_pb1 pb1 vss {cw*cscale}
Cw_pbd pbd vss {cw*cscale}
.ends cbtg_clk
