* dcc: split-inverter duty-cycle corrector of mirquad.
* in      full-rail 3.0 GHz clock from the 225-degree phase buffer (duty 44..56 %)
* t0..t6  7-bit trim, VDD level, t6 MSB; code 64 gives about 50 % out for 50 % in
* out     corrected clock, same polarity as in, drives outbuf
* Structure: in -> split inverter (node x, 14.5 fF) -> restoring inverter -> out.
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
* Budget: DCC + outbuf + dcd 1.2 mW at 3 GHz, tt.
* Measured, benches/dev/dcc_tb.sp, ck_wr duty at 50 % in (kit BUFx2 driver; its output 50.2..50.8 %),
* codes 0/32/64/96/127:
*   ff_cold 41.0/45.7/50.0/54.3/58.8 %  (range -9.0/+8.8 %), LSB at 64->65 0.10 %
*   tt      37.1/44.2/50.8/57.4/64.1 %, LSB 0.15 %
*   ss_hot  34.7/44.4/53.4/62.4/71.2 %, LSB 0.20 %, mean slope 0.29 %/code
* 44 % in reaches 50.9 % (ff_cold, code 127); 56 % in reaches 48.5 % (ss_hot, code 0).
* Power 26 uW at tt, 3 GHz (30 uW ff_cold). ff_cold was run with the earlier 12/15-fin outbuf,
* tt and ss_hot with the present one. 18 transistors, 16 ideal resistors, 1 ideal capacitor.
.subckt dcc in t0 t1 t2 t3 t4 t5 t6 out vdd vss
* input devices: switches in series with the resistor networks; 6 fins keep Ron (~1 kOhm) small
* against the 6 kOhm main resistor and load the phase buffer with ~0.7 fF (gate 0.06 fF/fin)
Nin x in sn vss nmos_slvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ Ron ~0.9 kOhm in triode (gmid table, 18.6 uA/fin at Vds 0.1)
NPin x in sp vdd pmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07 $ Ron ~0.9 kOhm (14.2 uA/fin at Vds 0.1), matches Nin
Rnm sn vss {6k*rscale} $ always-on path: sets the slowest pull-down edge, 6k*14.5f = 87 ps
Rpm sp vdd {6k*rscale} $ same for the pull-up, so code 64 balances
Rn6 sn rn6 {17.8k*rscale} $ MSB: 14k x 2^0 x 1.27; 8 fins keep Ron/R at 1/26 like bits 5..3
Nn6 rn6 t6 vss vss nmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07 $ bit 6 pull-down switch, on at t6=1
Rp6 sp rp6 {17.8k*rscale} $ bit 6 pull-up leg, same value
NPp6 rp6 t6 vdd vdd pmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07 $ bit 6 pull-up switch, on at t6=0
Rn5 sn rn5 {35k*rscale} $ 14k x 2 x 1.25; Ron/R as MSB
Nn5 rn5 t5 vss vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ bit 5 pull-down switch, on at t5=1
Rp5 sp rp5 {35k*rscale} $ bit 5 pull-up leg, same value
NPp5 rp5 t5 vdd vdd pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ bit 5 pull-up switch, on at t5=0
Rn4 sn rn4 {67.2k*rscale} $ 14k x 4 x 1.20; Ron/R as MSB
Nn4 rn4 t4 vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ bit 4 pull-down switch, on at t4=1
Rp4 sp rp4 {67.2k*rscale} $ bit 4 pull-up leg, same value
NPp4 rp4 t4 vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ bit 4 pull-up switch, on at t4=0
Rn3 sn rn3 {129k*rscale} $ 14k x 8 x 1.15; 1 fin, Ron/R as MSB
Nn3 rn3 t3 vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ bit 3 pull-down switch, on at t3=1
Rp3 sp rp3 {129k*rscale} $ bit 3 pull-up leg, same value
NPp3 rp3 t3 vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ bit 3 pull-up switch, on at t3=0
Rn2 sn rn2 {224k*rscale} $ 14k x 16; Ron negligible
Nn2 rn2 t2 vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ bit 2 pull-down switch, on at t2=1
Rp2 sp rp2 {224k*rscale} $ bit 2 pull-up leg, same value
NPp2 rp2 t2 vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ bit 2 pull-up switch, on at t2=0
Rn1 sn rn1 {448k*rscale} $ 14k x 32
Nn1 rn1 t1 vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ bit 1 pull-down switch, on at t1=1
Rp1 sp rp1 {448k*rscale} $ bit 1 pull-up leg, same value
NPp1 rp1 t1 vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ bit 1 pull-up switch, on at t1=0
Rn0 sn rn0 {896k*rscale} $ LSB: 14k x 64, about 0.1 % duty at tt
Nn0 rn0 t0 vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ bit 0 pull-down switch, on at t0=1
Rp0 sp rp0 {896k*rscale} $ bit 0 pull-up leg, same value
NPp0 rp0 t0 vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ bit 0 pull-up switch, on at t0=0
Cx x vss {14.5f*cscale} $ sets the trim range: +-8 % at ff_cold with the 6k/14k networks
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
