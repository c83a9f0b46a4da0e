* phbuf: phase buffer. Takes one ring tap and its complement (swing 0 to vreg, vreg about 0.32 to
* 0.49 V over the Vctrl window, crossing near vreg/2) and gives a full-rail clock at VDD; eight
* alike, so the eight phases see one delay.
*
* Ports: inp inn  differential input from the ring (out follows inp)
*        out      clock at VDD: drives 5 fF of wire and a kit BUFx2 input (ph0, ph90, ph180, ph270),
*                 a 2/3 divider cell (45 and 315 degrees) or the duty-cycle corrector (135, 225)
*        vdd vss  supply and ground
*
* Job and budget: eight buffers <= 1.5 mW at 3.0 GHz at tt; spread <= 0.5 degree a buffer, so that
* an adjacent pair of quadrature outputs spreads <= 0.7 degree with the ring (the design review,
* R13; the architecture, Budgets). Devices: 12.
*
* A PMOS pair takes the low input common mode; its tail is a stack of two PMOS with gates at vss
* (no bias port). An NMOS mirror turns the pair into one node, o, that swings near rail to rail,
* then two inverters square it and drive the load. The pair senses the crossing of inp and inn,
* so a rising and a falling tap pair give the same delay and the eight buffers keep the ring's
* 45-degree spacing. Sized for matching (R13): an input offset moves the edge by offset / (the taps'
* differential slew, about 16 mV/ps at 3 GHz): 0.065 degree a mV. The pair has 80 fins a side (the
* first buffer had 2); the mirror is a stack of two 40-fin devices a side, whose longer channel
* lowers its gm/I and so its share at the input; node o slews at I_tail / C_o, so the first
* inverter's threshold spread counts too, and its 20+20 fins sit near the optimum where its gate
* is about half of C_o (the note on the inverter threshold). The spread goes about as
* 1/sqrt(power): 0.5 degree a buffer would take about 2 mW for eight. The pair's gates (80 fins)
* are part of the ring's tap load in place of part of its tap capacitor.
*
* Measured (schematic, pre-layout), the ring group with vreg from an ideal source (vreg =
* 0.5*vc + 0.325*VDD), each buffer on 5 fF and a kit BUFx2:
* Power of the eight buffers from VDD (tools/sweep.py --ring, tables/ring_CORNER.tsv, every band
*   and level): tt 1.17 to 1.61 mW, 1.37 mW at 3.0 GHz (mirquad.mismatch run, band 3 at vreg
*   0.407 V); ss_hot 0.79 to 1.13; ss_cold 0.75 to 1.03; ff_cold 1.78 to 2.41; ff_hot 1.87 to
*   2.69 mW (the tail's gate at vss makes its current follow the corner: not budgeted there).
* Quadrature at tt, 3.0 GHz (mirquad.mismatch, band 3 at vreg 0.407 V): no mismatch, every adjacent
*   pair within 0.001 degree of 90; +30 mV of delvtrand on N1 of the 90-degree buffer moves
*   ph90 - ph0 by +1.95 degrees (0.065 degree a mV; 3.4 mV is one sigma of this 80-fin device, where
*   the first buffer's 2-fin device had 21 mV) and ph180 - ph0 by +0.02; four seeds of the ring and
*   buffers together: rms of the 16 adjacent pairs 0.64 degree, worst 1.25 (the ring's header).
*   The first buffer, same run at 3.0 GHz (band 4, vreg 0.387 V): +2.15 degrees; at the design
*   review's point (band 4, vreg 0.35 V, 2.45 GHz): +2.31 (the review's run read +2.35).
* Output (benches/dev/ring_tb.sp, every corner, bands 0 and 7 at vc 0.20 V, VDD/2 and 0.50 V, 0.67
*   to 7.1 GHz): ph0 swings from -8 mV to VDD + 8 mV (full rail at VDD for every vreg in the
*   window); its duty cycle 44 to 49 %.
* In mirquad.mismatch's runs ph45 and ph315 drive a 2/3 cell and ph135 and ph225 the corrector;
*   in the sweeps and benches/dev/ring_tb.sp all eight drive 5 fF and a BUFx2 (ring_tb: 2/3 cells
*   and correctors as in mirquad.mismatch).
* Not run: the seeds at corners other than tt; the buffers' own jitter.
*
.subckt phbuf inp inn out vdd vss
Nta t1 vss vdd vdd pmos_slvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07 $ tail, rail side of a stack of two, gate at 0: about 0.2 mA at tt (the buffers' power); the stack's area keeps the tail's share of the spread near 0.1 degree (scratch runs of the note on the inverter threshold)
Ntb t vss t1 vdd pmos_slvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07 $ tail, pair side of the stack
N1  d1 inp t vdd pmos_slvt l=20n nfin=80 asej=7.344e-14 adej=7.344e-14 psej=4.388e-06 pdej=4.388e-06 $ input pair: PMOS takes the low common mode vreg/2; 80 fins (30/sqrt(80) = 3.4 mV), weak inversion at 1.3 uA a fin for the most gm; its gate is part of the ring's tap load
N2  o inn t vdd pmos_slvt l=20n nfin=80 asej=7.344e-14 adej=7.344e-14 psej=4.388e-06 pdej=4.388e-06 $ input pair, matched to N1
N3a d1 d1 d3 vss nmos_slvt l=20n nfin=40 asej=3.672e-14 adej=3.672e-14 psej=2.228e-06 pdej=2.228e-06 $ mirror diode, top of a stack of two: the longer channel lowers gm/I, so the mirror's offset counts less at the input
N3b d3 d1 vss vss nmos_slvt l=20n nfin=40 asej=3.672e-14 adej=3.672e-14 psej=2.228e-06 pdej=2.228e-06 $ mirror diode, foot of the stack
N4a o d1 d4 vss nmos_slvt l=20n nfin=40 asej=3.672e-14 adej=3.672e-14 psej=2.228e-06 pdej=2.228e-06 $ mirror output, as the diode
N4b d4 d1 vss vss nmos_slvt l=20n nfin=40 asej=3.672e-14 adej=3.672e-14 psej=2.228e-06 pdej=2.228e-06 $ mirror output, foot of the stack
N5  o2 o vss vss nmos_slvt l=20n nfin=20 asej=1.836e-14 adej=1.836e-14 psej=1.148e-06 pdej=1.148e-06 $ first inverter: 20 fins, near the optimum where its gate is about half of node o (its threshold spread against o's slew of I_tail/C_o)
N6  o2 o vdd vdd pmos_slvt l=20n nfin=20 asej=1.836e-14 adej=1.836e-14 psej=1.148e-06 pdej=1.148e-06 $ first inverter pull-up, as the pull-down
N7  out o2 vss vss nmos_slvt l=20n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=7.16e-07 pdej=7.16e-07 $ output inverter: drives 5 fF and a BUFx2 (or a 2/3 cell, or the corrector) rail to rail at VDD
N8  out o2 vdd vdd pmos_slvt l=20n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=7.16e-07 pdej=7.16e-07 $ output pull-up, as the pull-down
Cw_t t vss {cw*cscale}
Cw_t1 t1 vss {cw*cscale}
Cw_d1 d1 vss {cw*cscale}
Cw_d3 d3 vss {cw*cscale}
Cw_d4 d4 vss {cw*cscale}
Cw_o o vss {cw*cscale}
Cw_o2 o2 vss {cw*cscale}
.ends phbuf
