* dcd: clocked, chopped duty detector of mirquad on ck_wr.
* ck    ck_wr (3.0 GHz); clk  slow comparator clock from the controller (62.5 MHz or slower)
* chop  VDD level: 0 compares ck against its complement, 1 swaps them ahead of the averagers
* en    VDD level, the top level's en: low opens the preamplifier's tail, the cell's only static
*       path (R23); the StrongARM draws nothing with clk low and the rest is CMOS logic
* dout  1 when the mean of ck is above its threshold (about VDD/2) with chop = 0; inverted sense
*       with chop = 1 (the controller XORs with chop, so offsets after the chopper cancel
*       between its two passes: averagers, preamplifier, comparator)
* ck and its complement (one inverter, N/P 6/8) go through a transmission-gate chopper into two
* second-order RC averagers (300k/100f then 300k/30f; 3 GHz ripple at the comparator below
* 0.02 mV), then a resistively loaded preamplifier (gain ~10), a StrongARM comparator, an
* inverter on each of its outputs and a NOR SR latch.
* 1 % duty gives 14 mV between the averages at 0.7 V; 0.15 % gives 2.1 mV.
* Budget: part of DCC + outbuf + dcd 0.5 mW at 3 GHz, tt; comparator offset <= 5 mV sigma (R18).
* Measured (schematic; `python -m mirquad.dcd offset|thresholds|common|power CORNER [--seeds A B]`,
* seeds 0 up; the step response and the hysteresis on scratch decks):
*   comparator offset (preamplifier and StrongARM, va - vb), seeded delvtrand 30 mV/sqrt(nfin):
*     sigma 3.40 mV at tt (64 seeds), 3.84 mV at ss_hot, 3.13 mV at ff_cold (32 seeds each),
*     before the tail's enable switch; with it, 3.43 mV at tt (seeds 0 to 63, mean +0.07 mV),
*     3.83 mV at ss_hot and 3.15 mV at ff_cold (seeds 0 to 31);
*     Pelgrom on the preamplifier's pair alone 3.06 mV, so the StrongARM adds about 1.5 mV at tt.
*     (With 8-fin StrongARM inputs and a 2-fin latch: 3.83 mV at tt, 4.60 mV at ss_hot.)
*   without mismatch, threshold on ck_wr's mean less 0.5, chop 0 / 1 (the corrector at code 64
*     ahead; cause in the note on the dcd's decision offset): tt -0.012 / -0.024 % (the same
*     with the enable switch), ff_cold
*     +0.008 / -0.004 %, ss_hot -0.021 / -0.040 %, ss_cold -0.036 / -0.051 %, ff_hot +0.041 /
*     +0.025 %; the comparator's own threshold on va - vb within +-0.13 mV in both chop states.
*   with the detector's mismatch (16 seeds, tt): part ahead of the chop (not cancelled, mostly
*     the complement inverter) sigma 0.058 %, mean -0.046 %, worst 0.153 %; part after
*     it (cancelled by the two passes) sigma 0.199 %; each chop state 0.21 % sigma.
*   power at tt, 3 GHz ck, clk 62.5 MHz: 8.9 uW from vdd (the preamplifier 5.5 uW, 7.9 uA;
*     8.93 uW with the enable switch)
*     and 2.7 uW that the ck pin draws from its driver (1.3 fC a period).
*   averager step response at tt: 1.9 % left at 200 ns, under 0.15 % at 300 ns (the trim waits
*     384 ns a step).
*   enable switch in the tail (development deck of the preamplifier alone, va = vb = VDD/2):
*     4 mV across it, tail current -1.0 % (ss_hot, ff_hot) against the tail to vss; off with
*     en low, 0.16 nA at tt, 2.7 nA at ss_hot, 6.9 nA at ff_hot through it (va = vb at 0.735 V);
*     the dcc bench at tt with it: worst |duty - 50 %| after the trim 0.230 % (0.23 before).
* 42 transistors, 7 ideal resistors, 4 ideal capacitors.
.subckt dcd ck clk chop en dout vdd vss
* complements of the clock and of chop
Nckn ckb ck vss vss nmos_slvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ complement of ck, N/P 6/8: mean(ckb) = VDD - mean(ck) within 0.045 % duty at the five corners (3/2 gave +0.13 %, 2/4 +0.38 % at tt: not chopped)
NckP ckb ck vdd vdd pmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07 $ P/N 8/6 from the detector's threshold runs by size; 6/8 rather than 3/4 (also balanced): its mismatch is ahead of the chop, 0.06 % sigma against 0.09 %
Nchn chopb chop vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ static complement of chop, minimum size
NchP chopb chop vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ minimum size
* chopper: ma = chop ? ckb : ck, mb = chop ? ck : ckb
Ntg1n ck chopb ma vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ chopper gate, 1 fin: ~6 kOhm is negligible against 300 kOhm
Ntg1p ck chop ma vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ complementary half, full-rail pass
Ntg2n ckb chop ma vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as tg1
Ntg2p ckb chopb ma vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as tg1
Ntg3n ckb chopb mb vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as tg1
Ntg3p ckb chop mb vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as tg1
Ntg4n ck chop mb vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as tg1
Ntg4p ck chopb mb vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as tg1
* averagers
Ra1 ma va1 {300k*rscale} $ first averager pole; 300k keeps the driver resistance error below 0.05 %
Ca1 va1 vss {100f*cscale} $ 30 ns with Ra1: ripple at va1 ~2 mV p-p
Ra2 va1 va {300k*rscale} $ second section: removes the 3 GHz ripple
Ca2 va vss {30f*cscale} $ second pole with the preamplifier's gates on va (no kickback reaches it now); a step settles to 0.15 % in 300 ns
Rb1 mb vb1 {300k*rscale} $ as Ra1
Cb1 vb1 vss {100f*cscale} $ as Ca1
Rb2 vb1 vb {300k*rscale} $ as Ra2
Cb2 vb vss {30f*cscale} $ as Ca2
* preamplifier: resistively loaded pair in weak inversion. Its inputs carry the offset (R18:
* <= 5 mV sigma at 30 mV/sqrt(nfin)): 192 fins a side give 2.2 mV a device, 3.1 mV the pair.
* Its gain (~10) divides the StrongARM's offset and keeps the StrongARM's kickback off the
* averagers (the pair's gates see only the preamplifier's own, static, outputs).
* Per side 4 uA: 21 nA/fin, Vgs ~0.08 V, gm/ID 38/V at tt, 29/V at ss_hot, 42/V at ff_cold (gmid
* tables, Vds 0.35); gain gm*RL = 38 * 4u * 70k ~ 10.6 at tt, ~8 at ss_hot.
* The tail is a resistor: the cell has no bias port. I ~ (VDD/2 - Vgs)/Rt, and the output common
* mode VDD - I*RL does not move with rscale (Rt and RL scale together): ~0.42 V at tt.
* A switch from en in series with the tail's foot stops the tail with the IP off (R23).
Npa pa va pt vss nmos_slvt l=20n nfin=192 asej=1.763e-13 adej=1.763e-13 psej=1.044e-05 pdej=1.044e-05 $ preamplifier input, va side: 192 fins for 3.1 mV sigma the pair
Npb pb vb pt vss nmos_slvt l=20n nfin=192 asej=1.763e-13 adej=1.763e-13 psej=1.044e-05 pdej=1.044e-05 $ as Npa
Rla vdd pa {70k*rscale} $ load: 4 uA gives 0.28 V of drop, gain ~10
Rlb vdd pb {70k*rscale} $ as Rla
Rt pt ptf {34k*rscale} $ tail: (0.35 - 0.08) V / 34k ~ 8 uA, both sides
Nten ptf en vss vss nmos_rvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07 $ tail enable: ~0.45 kOhm on (Vgs = VDD) against Rt's 34k, 4 mV and -1 % of tail current; rvt for its off leakage (7 nA at ff_hot; 8 slvt fins leaked 50 times as much); 8 rvt fins moved the bias 2 %
* StrongARM comparator on the preamplifier's outputs: pb rises when va > vb
Ntail tl clk vss vss nmos_slvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07 $ clocked tail
Ninp dp pb tl vss nmos_slvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07 $ input pair 16 fins: 10.6 mV sigma the pair, divided by the preamplifier's gain (~1 to 1.3 mV at the averagers)
Ninn dn pa tl vss nmos_slvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07 $ as Ninp
Nlp outn outp dp vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ NMOS half of the cross-coupled regenerating pair; 4 fins for its share of the offset
Nln outp outn dn vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ as Nlp
NlPp outn outp vdd vdd pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ PMOS half of the regenerating pair, 4 fins
NlPn outp outn vdd vdd pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ as NlPp
NrPa outn clk vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ reset of the outputs to VDD while clk is low
NrPb outp clk vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as NrPa
NrPc dp clk vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ reset of the internal nodes (no memory between decisions)
NrPd dn clk vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as NrPc
* buffers between the StrongARM and the latch: outn and outp each see one inverter's gate, whose
* load does not depend on the latch's state. (The latch's NAND gates hung on outn and outp
* directly gave a load that followed the held decision: +-3 mV of hysteresis at tt.)
Nia ia outn vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ ia = not outn: rises when va > vb
NiPa ia outn vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ minimum size
Nib ib outp vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ ib = not outp: rises when va < vb
NiPb ib outp vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ minimum size
* SR latch of two NORs: q = nor(ib, qb), qb = nor(ia, q); ia = ib = 0 while clk is low: hold
Nq1 q ib vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ NOR q
Nq2 q qb vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ NOR q
NqP1 sq1 ib vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ NOR q pull-up stack
NqP2 q qb sq1 vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ NOR q pull-up stack
Nqb1 qb ia vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ NOR qb, mirror of q
Nqb2 qb q vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ NOR qb
NqbP1 sqb1 ia vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ NOR qb pull-up stack
NqbP2 qb q sqb1 vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ NOR qb pull-up stack
* output inverters: dout = q (from qb), and a dummy on q
Non dout qb vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ output driver of dout = q
NoP dout qb vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ output driver
Ndn dum q vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ dummy on q: q and qb see one load
NdP dum q vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ dummy
Cw_ckb ckb vss {cw*cscale}
Cw_chopb chopb vss {cw*cscale}
Cw_ma ma vss {cw*cscale}
Cw_mb mb vss {cw*cscale}
Cw_va1 va1 vss {cw*cscale}
Cw_vb1 vb1 vss {cw*cscale}
Cw_va va vss {cw*cscale}
Cw_vb vb vss {cw*cscale}
Cw_tl tl vss {cw*cscale}
Cw_pa pa vss {cw*cscale}
Cw_pb pb vss {cw*cscale}
Cw_pt pt vss {cw*cscale}
Cw_ptf ptf vss {cw*cscale}
Cw_ia ia vss {cw*cscale}
Cw_ib ib vss {cw*cscale}
Cw_dp dp vss {cw*cscale}
Cw_dn dn vss {cw*cscale}
Cw_outp outp vss {cw*cscale}
Cw_outn outn vss {cw*cscale}
Cw_q q vss {cw*cscale}
Cw_qb qb vss {cw*cscale}
Cw_sq1 sq1 vss {cw*cscale}
Cw_sqb1 sqb1 vss {cw*cscale}
Cw_dum dum vss {cw*cscale}
.ends dcd
