* phbuf: phase buffer. Takes one ring tap and its complement (swing 0 to vreg, vreg 0.20 to
* 0.50 V, common mode about vreg/2) and gives a full-rail clock at VDD; eight alike, so the eight
* phases see one delay.
*
* Ports: inp inn  differential input from the ring (out follows inp)
*        out      clock at VDD, drives 5 fF of wire plus one kit BUFx2 input (or a divider input)
*        vdd vss  supply and ground
*
* A PMOS pair takes the low input common mode; its tail is a PMOS with its gate at vss (no bias
* port). An NMOS mirror turns the pair into one node that swings near rail to rail, then two
* inverters square it and drive the load. The pair senses the crossing of inp and inn, so the
* buffer's delay is the same for a rising and a falling tap pair and the eight buffers keep the
* ring's 45-degree spacing. Budget: eight buffers <= 1.2 mW at 3.0 GHz, tt.
* Devices: 9.
*
* Measured, dev deck benches/dev/ring_tb.sp at tt (eight buffers on the ring, 5 fF + BUFx2 each):
*   eight buffers from VDD: 226 uW at 2.27 GHz (band 0, vreg 0.35 V), 256 uW at 3.46 GHz
*   (band 7, 0.35 V), 281 uW at 6.3 GHz (band 7, 0.50 V), 248 uW at 0.41 GHz (vreg 0.20 V):
*   mostly the tails' static current, about 40 to 45 uA a buffer
*   ph0 duty 48.1 to 50.5 %; ph90 - ph0 = 90.00 +- 0.01 degrees and ph180 - ph0 = 180.00 +- 0.03
*   degrees at vreg 0.20, 0.35 and 0.50 V in bands 0 and 7 (no mismatch)
*   Not run: corners other than tt for the buffer alone; duty against the 1.9 to 3.6 GHz range at
*   ss and ff.
.subckt phbuf inp inn out vdd vss
Nt  t vss vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ tail: gate at 0, 40 to 50 uA for the pair at tt (gmid table: pmos_slvt near 20 uA/fin at |Vgs| 0.5 to 0.7 in triode)
N1  d1 inp t vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ input pair: PMOS takes the low common mode vreg/2 with |Vgs| near 0.4 V; 2 fins keep the tap load small
N2  o inn t vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ input pair, matched to N1
N3  d1 d1 vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ mirror diode: about 22 uA at Vgs near 0.35 V (gmid table, 11 uA/fin)
N4  o d1 vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ mirror output, 1:1 with the diode
N5  o2 o vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ first inverter: 1 fin keeps node o light so the pair slews it fast
N6  o2 o vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ first inverter pull-up, 1 fin
N7  out o2 vss vss nmos_slvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ output inverter: about 6 fF in near 10 ps at VDD (FO4 8.5 ps for 2 fins on ~1 fF, delay table)
N8  out o2 vdd vdd pmos_slvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ output pull-up, as the pull-down
Cw_t t vss {cw*cscale}
Cw_d1 d1 vss {cw*cscale}
Cw_o o vss {cw*cscale}
Cw_o2 o2 vss {cw*cscale}
.ends phbuf
