* dcc: split-inverter duty-cycle corrector of mirquad.
* in      full-rail 3.0 GHz clock from the 225-degree phase buffer (duty 44..56 %)
* t0..t6  7-bit trim, VDD level, t6 MSB; code 64 gives about 50 % out for 50 % in
* out     corrected clock, same polarity as in, drives outbuf
* Structure: in -> split inverter (node x, 12 fF) -> restoring inverter -> out.
* The split inverter's pull-down runs x -> Nin -> sn -> (Rnm || seven switched legs) -> vss and its
* pull-up x -> Pin -> sp -> (Rpm || seven legs) -> vdd. Bit k = 1 turns the N leg k on and the P leg
* k off, so x falls faster and rises slower and out stays high longer: duty rises with the code.
* Edges at x are R*C ramps set by ideal resistors and the ideal x capacitor, not by transistor
* current: the trim gain then spreads with rscale*cscale (about 1.8:1 from ff_cold to ss_hot)
* instead of with drive current and capacitance together.
* Legs: resistor next to sn, switch next to the rail (a switch next to sn would see its source
* rise with sn and lose Vgs). Bits 6..3 carry switch fins in proportion to their weight so that
* Ron/R is the same in each. Bits 6..3 are made 27/25/20/15 % weaker than binary: an off leg's
* node floats behind its resistor and adds charge on each edge, which made every carry step
* 3 to 8 LSB too large (docs/notes/dcc-carry-steps.md).
* Range (the design review, R18): the x ramps settle only partly in a half period, so the chain
* amplifies its input's duty error (seed 1 at code 64 with networks near these: a 44..56 % input
* gives 43.3..58.0 % at ff_cold, 43.1..66.8 % at ss_hot) and its mismatch; the trim must cover
* that, not 6 %. The first networks (14.5 fF, 6k, 14k legs) ran out of codes at tt and ff_cold
* (the note on the trim's range); these swing 25 % more with a faster mid-code edge.
* Budget: DCC + outbuf + dcd 1.2 mW at 3 GHz, tt.
* Measured (development sweeps of the dcc bench's chains: kit BUFx2 driver, ck_wr loaded by 10 fF,
* a kit BUFx4 and the detector's input; seeds 1..8 of Xdcc and Xob; before the 4 % Rnm/Rpm split),
* ck_wr duty at code 127 for 44 % in and at code 0 for 56 % in, worst seed, and the steepest
* seed's mean slope over codes 0..127:
*   ff_cold 51.67 % / 48.35 %, 0.170 %/code;  ff_hot 51.68 % / 49.03 %, 0.165 %/code
*   ss_hot  59.85 % / 46.27 %, 0.347 %/code;  ss_cold 59.99 % / 44.26 %, 0.365 %/code
*   (the mean slope is over the 0.3 % LSB at the ss corners: the range that ff_cold needs and
*   the 1.8:1 RC spread do not fit 127 codes of 0.3 %; the note on the trim's range)
* Single steps over codes 0..127 (seed 1, 50 % in, the same chains): largest 0.517 % at tt (3->4,
* bit 2's carries: bit 2 has no carry correction), 0.359 % at ff_cold (3->4), 0.746 % at ss_hot
* (15->16); smallest 0.174, 0.112, 0.192 %; monotonic at all three.
* dcc bench (schematic, seeds 1..8, inputs 44/50/56 % at 3.0 GHz): codes used 15..111 at tt,
* 17..103 ss_cold, 12..103 ss_hot, 10..122 ff_cold, 7..123 ff_hot in its first runs, no trim at
* an end code; the worst duty after trim by corner is in the README's results (CI run).
* Power 24.1 uW at tt and 21.4 uW at ss_hot (code 65, 50 % in, 3 GHz, the bench's chain without
* mismatch; 26 uW with the first networks).
* 18 transistors, 16 ideal resistors, 1 ideal capacitor.
.subckt dcc in t0 t1 t2 t3 t4 t5 t6 out vdd vss
* input devices: switches in series with the resistor networks; 6 fins keep Ron (~1 kOhm) small
* against the 7 kOhm main resistors and load the phase buffer with ~0.7 fF (gate 0.06 fF/fin)
Nin x in sn vss nmos_slvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ Ron ~0.9 kOhm in triode (gmid table, 18.6 uA/fin at Vds 0.1)
NPin x in sp vdd pmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07 $ Ron ~0.9 kOhm (14.2 uA/fin at Vds 0.1), matches Nin
Rnm sn vss {7.15k*rscale} $ always-on path: the slowest pull-down edge, 7.15k*12f = 86 ps; 4 % weaker than Rpm, which moves code 64 down by about 2 codes (the ff corners' centre sat 0.4 % high)
Rpm sp vdd {6.85k*rscale} $ always-on pull-up path, as Rnm
Rn6 sn rn6 {12.8k*rscale} $ MSB: 10.1k x 2^0 x 1.27 (0.72 of the first networks' 14k); 8 fins: Ron/R about 1/19
Nn6 rn6 t6 vss vss nmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07 $ bit 6 pull-down switch, on at t6=1
Rp6 sp rp6 {12.8k*rscale} $ bit 6 pull-up leg, same value
NPp6 rp6 t6 vdd vdd pmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07 $ bit 6 pull-up switch, on at t6=0
Rn5 sn rn5 {25.2k*rscale} $ 10.1k x 2 x 1.25; Ron/R as MSB
Nn5 rn5 t5 vss vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ bit 5 pull-down switch, on at t5=1
Rp5 sp rp5 {25.2k*rscale} $ bit 5 pull-up leg, same value
NPp5 rp5 t5 vdd vdd pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ bit 5 pull-up switch, on at t5=0
Rn4 sn rn4 {48.4k*rscale} $ 10.1k x 4 x 1.20; Ron/R as MSB
Nn4 rn4 t4 vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ bit 4 pull-down switch, on at t4=1
Rp4 sp rp4 {48.4k*rscale} $ bit 4 pull-up leg, same value
NPp4 rp4 t4 vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ bit 4 pull-up switch, on at t4=0
Rn3 sn rn3 {92.9k*rscale} $ 10.1k x 8 x 1.15; 1 fin, Ron/R as MSB
Nn3 rn3 t3 vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ bit 3 pull-down switch, on at t3=1
Rp3 sp rp3 {92.9k*rscale} $ bit 3 pull-up leg, same value
NPp3 rp3 t3 vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ bit 3 pull-up switch, on at t3=0
Rn2 sn rn2 {161k*rscale} $ 10.1k x 16; Ron negligible
Nn2 rn2 t2 vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ bit 2 pull-down switch, on at t2=1
Rp2 sp rp2 {161k*rscale} $ bit 2 pull-up leg, same value
NPp2 rp2 t2 vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ bit 2 pull-up switch, on at t2=0
Rn1 sn rn1 {323k*rscale} $ 10.1k x 32
Nn1 rn1 t1 vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ bit 1 pull-down switch, on at t1=1
Rp1 sp rp1 {323k*rscale} $ bit 1 pull-up leg, same value
NPp1 rp1 t1 vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ bit 1 pull-up switch, on at t1=0
Rn0 sn rn0 {645k*rscale} $ LSB: 10.1k x 64, about 0.17 % duty at ff_cold
Nn0 rn0 t0 vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ bit 0 pull-down switch, on at t0=1
Rp0 sp rp0 {645k*rscale} $ bit 0 pull-up leg, same value
NPp0 rp0 t0 vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ bit 0 pull-up switch, on at t0=0
Cx x vss {12f*cscale} $ with the 7k/10.1k networks: code 0 to 127 swings the edges' difference 25 % more than the first 14.5 fF, 6k/14k, with the mid-code edge 16 % faster (54 against 64 ps)
Nrn out x vss vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ restoring inverter, threshold near VDD/2 (P/N 5/4 from the
NrP out x vdd vdd pmos_slvt l=20n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=3.38e-07 pdej=3.38e-07 $ gmid table's 42/34 uA per fin), drives outbuf's 11 input fins
Cw_x x vss {cw*cscale}
Cw_sn sn vss {cw*cscale}
Cw_sp sp vss {cw*cscale}
Cw_rn6 rn6 vss {cw*cscale}
Cw_rn5 rn5 vss {cw*cscale}
Cw_rn4 rn4 vss {cw*cscale}
Cw_rn3 rn3 vss {cw*cscale}
Cw_rn2 rn2 vss {cw*cscale}
Cw_rn1 rn1 vss {cw*cscale}
Cw_rn0 rn0 vss {cw*cscale}
Cw_rp6 rp6 vss {cw*cscale}
Cw_rp5 rp5 vss {cw*cscale}
Cw_rp4 rp4 vss {cw*cscale}
Cw_rp3 rp3 vss {cw*cscale}
Cw_rp2 rp2 vss {cw*cscale}
Cw_rp1 rp1 vss {cw*cscale}
Cw_rp0 rp0 vss {cw*cscale}
.ends dcc
