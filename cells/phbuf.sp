* phbuf: phase buffer. Takes one ring tap and its complement (swing 0 to vreg, vreg about 0.32 to
* 0.49 V over the Vctrl window, crossing near vreg/2) and gives a full-rail clock at VDD. It serves
* the 45, 135, 225 and 315-degree taps; the four quadrature outputs use phbufq (cells/phbufq.sp),
* this cell at four times the fins and current.
*
* Ports: inp inn  differential input from the ring (out follows inp)
*        en       VDD level, high = on (the controller's en). Low: the tail is off (ibias at vdd from
*                 the bias cell), node o is held at 0, o2 high, out low: no static current (R23)
*        ibias    the tails' gate line from the bias cell (its output ibuf): a PMOS diode stack of
*                 2 x 8 fins at 32.5 uA there, mirrored by 64/8 here
*        out      clock at VDD: a 2/3 divider cell (45 and 315 degrees) or the duty-cycle corrector
*                 (135, 225)
*        vdd vss  supply and ground
*
* Job and budget: the divider's and the corrector's phases, 45 degrees from the quadrature ones;
* the eight buffers 2.7 mW at 3.0 GHz at tt (the architecture, Budgets, R24). Devices: 15.
*
* A PMOS pair takes the low input common mode; its tail is a stack of two PMOS whose gates sit on
* the bias cell's line, so its current is the bias cell's V/Rc times the mirror ratio (R24): 0.26
* mA at tt, -22 % at ss_hot, +39 % at ff_hot (DC, inputs at 0.2 V; the tail with its gate at vss
* that it replaces ran -32 % / +37 % in triode). A mirrored tail's own offset moves its current
* and so the buffer's delay: at the headroom the pair leaves it (0.25 to 0.29 V) it runs in weak
* inversion, where only area lowers that share (the note on the phase buffer's tail bias). An NMOS
* mirror turns the pair into one node, o, that swings near rail to rail, then two inverters square
* it and drive the load. The pair senses the crossing of inp and inn, so a rising and a falling
* tap pair give the same delay and the eight buffers keep the ring's 45-degree spacing. Sized for
* matching (R13): an input offset moves the edge by offset / (the taps' differential slew, about
* 16 mV/ps at 3 GHz): 0.065 degree a mV. The pair has 80 fins a side; the mirror is a stack of
* two 40-fin devices a side, whose longer channel lowers its gm/I; node o slews at I_tail / C_o, so
* the first inverter's threshold spread counts too, and its 20+20 fins sit near the optimum where
* its gate is about half of C_o (the note on the inverter threshold). The pair's gates (80 fins)
* are part of the ring's tap load in place of part of its tap capacitor.
*
* Measured (schematic, pre-layout), the ring group at an ideal vreg (mirquad.ringnoise.group_lines,
* the bias cell on a steady supply of its own), tt, band 3, vreg 0.407 V, 3.004 GHz (scratch runs
* of mirquad.mismatch.quadrature, 8 periods): the eight buffers (four phbuf, four phbufq) draw 3.31
* mW from VDD (1.37 mW for eight phbuf with the tail's gate at vss, 3.0025 GHz). With en low and
* vreg at 0, the off current and the phases and duty of this cell's outputs against the eight-phbuf
* ring: the note on the quadrature's mismatch spread.
* Not run since the bias: tools/sweep.py's ring tables (the power figures in cells/ring.sp's
* header are the eight-phbuf ring's until they are redone); the buffers' own jitter.
*
.subckt phbuf inp inn en ibias out vdd vss
Nta t1 ibias vdd vdd pmos_slvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=3.524e-06 pdej=3.524e-06 $ tail, rail side of a stack of two, gates on ibias: x8 the bias cell's 2 x 8-fin diode (32.5 uA), 0.26 mA at tt; 64 fins at 4 uA a fin (weak inversion, the headroom allows no more): its own offset moves the current about 2.5 % a sigma
Ntb t ibias t1 vdd pmos_slvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=3.524e-06 pdej=3.524e-06 $ tail, pair side of the stack (the diode's shape, so the mirror holds)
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
.ends phbuf
