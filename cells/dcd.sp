* dcd: clocked, chopped duty detector of mirquad on ck_wr.
* ck    ck_wr (3.0 GHz); clk  slow comparator clock from the controller (62.5 MHz or slower)
* chop  VDD level: 0 compares ck against its complement, 1 swaps them ahead of the averagers
* dout  1 when the duty of ck is above 50 % with chop = 0; inverted sense with chop = 1 (the
*       controller XORs with chop, so averager, comparator and SR-latch offsets cancel between passes)
* ck and its complement (one balanced inverter) go through a transmission-gate chopper into two
* second-order RC averagers (300k/100f then 300k/30f: poles about 42 ns and 6.5 ns; 3 GHz ripple at
* the comparator below 0.02 mV), then a StrongARM comparator and a NAND SR latch.
* 1 % duty gives 14 mV between the averages at 0.7 V; 0.15 % gives 2.1 mV.
* Budget: part of DCC + outbuf + dcd 1.2 mW at 3 GHz, tt.
* Measured at tt on scratch decks (ideal 3 GHz clock through a kit BUFx4; clk 250 MHz), no mismatch:
*   va - vb with exactly 50 % in: +1.20 mV at 20 ns, +2.34 mV at 40 ns from equal starts, still
*   settling (about +0.2 to +0.3 % duty; the complement inverter's skew, not removed by chop);
*   averagers started 20 mV apart: correct decision. Started 2.1 mV apart (0.15 %): WRONG sign in
*   both directions, so the comparator path has a systematic input offset between 2.1 and 20 mV
*   that is not yet explained; resolution of 0.15 % is not shown. Power 1.85 uW with clk at 250 MHz.
* 35 transistors, 4 ideal resistors, 4 ideal capacitors.
.subckt dcd ck clk chop dout vdd vss
* complements of the clock and of chop
Nckn ckb ck vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ complement of ck, 2 fins: light load on ck_wr
NckP ckb ck vdd vdd pmos_slvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ P/N 3/2 from the 34/42 uA per fin of the gmid table: balanced edges (an edge skew here is not chopped)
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
Ca2 va vss {30f*cscale} $ 30 fF holds the comparator kickback to a few mV, common mode
Rb1 mb vb1 {300k*rscale} $ as Ra1
Cb1 vb1 vss {100f*cscale} $ as Ca1
Rb2 vb1 vb {300k*rscale} $ as Ra2
Cb2 vb vss {30f*cscale} $ as Ca2
* StrongARM comparator
Ntail tl clk vss vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ clocked tail, 4 fins: inputs sit at VDD/2, so the pair needs the tail in triode
Ninp dp va tl vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ input pair 4 fins slvt: gm/ID ~8 at Vgs 0.35 (gmid table), offset is chopped out
Ninn dn vb tl vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ as Ninp
Nlp outn outp dp vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ NMOS half of the cross-coupled regenerating pair
Nln outp outn dn vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ as Nlp
NlPp outn outp vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ PMOS half of the regenerating pair
NlPn outp outn vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ as NlPp
NrPa outn clk vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ reset of the outputs to VDD while clk is low
NrPb outp clk vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as NrPa
NrPc dp clk vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ reset of the internal nodes (no memory between decisions)
NrPd dn clk vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as NrPc
* SR latch of two NANDs: q = nand(outn, qb), qb = nand(outp, q)
Nq1 q outn sq1 vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ SR latch NAND q, minimum size
Nq2 sq1 qb vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ NAND stack
NqP1 q outn vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ NAND pull-up
NqP2 q qb vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ NAND pull-up
Nqb1 qb outp sqb1 vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ SR latch NAND qb, mirror of q so outp and outn see one load
Nqb2 sqb1 q vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ NAND stack
NqbP1 qb outp vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ NAND pull-up
NqbP2 qb q vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ NAND pull-up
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
