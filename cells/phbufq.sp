* phbufq: the quadrature phase buffer (ph0, ph90, ph180, ph270). phbuf (cells/phbuf.sp) at four times
* the fins of every device in its signal path and four times its tail current, from the same tail
* bias line: the spread of a buffer goes about as 1/sqrt(area x current) for this topology (sigma^2 x
* power near constant: the note on the inverter threshold), so about a quarter of phbuf's variance
* where the row is measured; the 45, 135, 225 and 315-degree buffers stay phbuf. The design review
* (R24) asked three times; three times read 2.49 degrees at tt and 2.77 at ss_hot (the note on the
* quadrature's mismatch spread, attempt A).
*
* Ports: inp inn  differential input from the ring (out follows inp): even taps a0/a0b, a2/a2b
*        en       VDD level, high = on; low: tail off, node o held at 0, out low, no static current
*        ibias    the tails' gate line from the bias cell (ibuf): 1.05 mA a buffer at tt, V/Rc like
*                 the bias cell's outputs (-22 % at ss_hot, +39 % at ff_hot, DC)
*        out      clock at VDD: drives 5 fF of wire and a kit BUFx2 input
*        vdd vss  supply and ground
*
* Job and budget: each quadrature buffer's spread about half of phbuf's, so that with the ring an
* adjacent pair of quadrature outputs meets the row's 2.5 degrees, worst of 16 seeds, at every
* corner (the design review, R24; met at ff and tt, not at ss: the note). Power: the eight
* buffers 3.31 mW at 3.0 GHz at tt, over the architecture's 2.7 mW line (three times: 2.70 mW).
* The pair's gate (320 fins) loads the even taps 240 fins more than phbuf's, two pairs a tap; the
* ring's capacitors there are 27.9 fF less (cells/ring.sp) so the ring's frequency at a fixed vreg
* stays at tt. Devices: 15.
*
* Measured: the note on the quadrature's mismatch spread (the quad bench at every corner, the
* one-sigma share of each device at tt and ss_hot).
*
.subckt phbufq inp inn en ibias out vdd vss
Nta t1 ibias vdd vdd pmos_slvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=1.389e-05 pdej=1.389e-05 $ tail, rail side of a stack of two, gates on ibias: four times phbuf's fins, 1.05 mA at tt from the same line (x32 the bias cell's diode)
Ntb t ibias t1 vdd pmos_slvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=1.389e-05 pdej=1.389e-05 $ tail, pair side of the stack
N1  d1 inp t vdd pmos_slvt l=20n nfin=320 asej=2.938e-13 adej=2.938e-13 psej=1.735e-05 pdej=1.735e-05 $ input pair: four times phbuf's, 320 fins (30/sqrt(320) = 1.7 mV), at phbuf's current density so its gm/I and slew match; its gate is part of the even taps' load (the ring's Cd there is trimmed by the extra gate)
N2  o inn t vdd pmos_slvt l=20n nfin=320 asej=2.938e-13 adej=2.938e-13 psej=1.735e-05 pdej=1.735e-05 $ input pair, matched to N1
N3a d1 d1 d3 vss nmos_slvt l=20n nfin=160 asej=1.469e-13 adej=1.469e-13 psej=8.708e-06 pdej=8.708e-06 $ mirror diode, top of a stack of two: four times phbuf's fins at four times its current
N3b d3 d1 vss vss nmos_slvt l=20n nfin=160 asej=1.469e-13 adej=1.469e-13 psej=8.708e-06 pdej=8.708e-06 $ mirror diode, foot of the stack
N4a o d1 d4 vss nmos_slvt l=20n nfin=160 asej=1.469e-13 adej=1.469e-13 psej=8.708e-06 pdej=8.708e-06 $ mirror output, as the diode
N4b d4 d1 vss vss nmos_slvt l=20n nfin=160 asej=1.469e-13 adej=1.469e-13 psej=8.708e-06 pdej=8.708e-06 $ mirror output, foot of the stack
N5  o2 o vss vss nmos_slvt l=20n nfin=80 asej=7.344e-14 adej=7.344e-14 psej=4.388e-06 pdej=4.388e-06 $ first inverter: four times phbuf's, so its gate stays about half of node o's load at four times the slew current
N6  o2 o vdd vdd pmos_slvt l=20n nfin=80 asej=7.344e-14 adej=7.344e-14 psej=4.388e-06 pdej=4.388e-06 $ first inverter pull-up, as the pull-down
N7  out o2 vss vss nmos_slvt l=20n nfin=48 asej=4.406e-14 adej=4.406e-14 psej=2.66e-06 pdej=2.66e-06 $ output inverter: four times phbuf's; drives 5 fF and a kit BUFx2 rail to rail
N8  out o2 vdd vdd pmos_slvt l=20n nfin=48 asej=4.406e-14 adej=4.406e-14 psej=2.66e-06 pdej=2.66e-06 $ output pull-up, as the pull-down
Nei enb en vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ enable inverter, static: rvt for low leakage
Nej enb en vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ enable inverter pull-up
Noff o enb vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ en low: holds node o at 0 (o2 high, out low) with the tail off, so no inverter sits at mid-rail; rvt, so its leakage off o is nA
Cw_t t vss {cw*cscale}
Cw_t1 t1 vss {cw*cscale}
Cw_d1 d1 vss {cw*cscale}
Cw_d3 d3 vss {cw*cscale}
Cw_d4 d4 vss {cw*cscale}
Cw_o o vss {cw*cscale}
Cw_o2 o2 vss {cw*cscale}
Cw_enb enb vss {cw*cscale}
.ends phbufq
