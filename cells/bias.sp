* bias: V/R current reference with start-up for the charge pump, the regulator, the duty detector
* and the phase buffers' tails (a gate line, ibuf).
* V = VDD/2 from an ideal divider (no temperature term; moves 1:1 with VDD, +-5 % over 0.665..0.735 V)
* is forced across Rc = 70k*rscale by a 5-transistor OTA driving a stacked PMOS mirror, so every
* output is V/Rc ∝ VDD/rscale and Icp*R2 does not move with rscale.
* Ports: en (VDD level, high = on; low turns the core, the start-up and all outputs off)
*        iref_cp 5 uA, iref_ldo 10 uA, iref_dcd 5 uA: PMOS drains SOURCING into a diode NMOS
*        (0.20..0.45 V) in the destination block.
*        ibuf     the phase buffers' tail bias, a gate line: the gate of a PMOS diode stack (2 x 8
*                 fins) that carries 32.5 uA (6.5 x 5 uA); each buffer's tail is a stack of two PMOS
*                 with its gates on ibuf (phbuf 2 x 64 fins, 0.26 mA at tt; phbufq 2 x 256, 1.05 mA).
*                 One line, shared: the diode's own offset moves all eight tails alike (no quadrature
*                 error), only each tail's own offset counts against its buffer. With en low ibuf is
*                 pulled to vdd (every tail off). Its current is V/Rc like the others, so it follows
*                 VDD and 1/rscale: -21 % at ss (0.665 V, rscale 1.2), +31 % at ff (0.735 V, rscale
*                 0.8) against tt; the tails read -22 % at ss_hot and +39 % at ff_hot (DC, one
*                 buffer's inputs at 0.2 V).
* Budget: <= 30 uW for the block's own branches at 0.7 V (outputs excluded; the buffers' diode
*   branch, 5 + 32.5 uA, is an output: 26 uW at tt).
* Measured (benches/dev/bias_tb.sp, tt): iref_cp 5.00 uA, iref_ldo 9.99 uA, iref_dcd 5.00 uA into
*   diode loads at 0.237 V; own branches 10.9 uA (7.6 uW); 4.73/5.00/5.26 uA at VDD 0.665/0.70/0.735;
*   en low: < 1.5 nA an output; start-up from a 100 ns VDD ramp reaches 4.5 uA at 107 ns.
* ibuf (scratch .op, one phbuf and one phbufq on the line, their inputs at 0.2 V): the diode
*   carries 34.2 uA at tt (32.5 asked: the sink's drain sits at ibuf, 0.32 V), 26.7 at ss_hot, 46.3
*   at ff_hot; phbuf's tail 0.263 mA at tt, 0.204 at ss_hot, 0.365 at ff_hot (phbufq x4).
.subckt bias en iref_cp iref_ldo iref_dcd ibuf vdd vss
* --- enable inverter
Nen1p enb en vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ static logic, rvt for low leakage
Nen1n enb en vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ static logic, rvt for low leakage
* --- V = VDD/2: ideal divider, 0.7 uA at 0.7 V (0.5 uW); switched off at its foot when en is low
Rd1 vdd vref {500k*rscale}
Rd2 vref dft {500k*rscale}
Nd1 dft en vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ foot switch: Ron ~1 kohm at 0.7 uA adds 0.7 mV, 0.2 % of V
* --- OTA tail bias: (VDD - Vgs)/Rt ~ 2 uA, only sets gm, not the output current
Rt vdd tbr {200k*rscale}
Nt0 tbr en tb vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ enable switch of the tail-bias branch
Nt1 tb tb vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ diode, gm/ID ~20 at 2 uA (gmid table, 1 uA/fin)
Nt2 ts tb vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ tail 1:1, ~2 uA; Vds >= 0.12 V at Vcm = VDD/2
* --- OTA: NMOS pair at Vcm = VDD/2, PMOS mirror load; output pg drives the core and mirror gates
Na1 da x ts vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ input (feedback side), 0.25 uA/fin, gm/ID ~33 (gmid table)
Na2 pg vref ts vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ input (reference side), matched to Na1
Npa1 da da vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ mirror diode, 0.5 uA/fin
Npa2 pg da vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ mirror output, matched to Npa1
Cc pg vdd {0.5p*cscale}                        $ dominant pole on pg, to vdd so Vsg holds at high frequency
* --- core: 5 uA through a stack of three PMOS into Rc; x = V when the loop settles
Npc1 pc1 pg vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ stack of 3 = 60 nm channel: gds/ID ~0.2 /V, 2.5 uA/fin
Npc2 pc2 pg pc1 vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ stack, middle
Npc3 x pg pc2 vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ stack, drain at x = VDD/2
Rc x vss {70k*rscale}                          $ I = (VDD/2)/Rc = 5 uA at 0.7 V, scales as 1/rscale like R2
* --- outputs: same stacks, ratio 1 : 2 : 1
Nqa1 qa1 pg vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ iref_cp 5 uA, copy of the core stack
Nqa2 qa2 pg qa1 vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ stack
Nqa3 iref_cp pg qa2 vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ stack
Nqb1 qb1 pg vdd vdd pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ iref_ldo 10 uA, two core stacks wide
Nqb2 qb2 pg qb1 vdd pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ stack
Nqb3 iref_ldo pg qb2 vdd pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ stack
Nqc1 qc1 pg vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ iref_dcd 5 uA, copy of the core stack
Nqc2 qc2 pg qc1 vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ stack
Nqc3 iref_dcd pg qc2 vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ stack
* --- buffers' tail bias: 5 uA into an NMOS diode, mirrored x6.5 into a PMOS diode stack shaped as the tails
Nqd1 qd1 pg vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ 5 uA for the buffers' bias, copy of the core stack
Nqd2 qd2 pg qd1 vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ stack
Nqd3 nd pg qd2 vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ stack
Nnd1 nd nd vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ NMOS diode, one device: 2.5 uA a fin
Nns1 ibuf nd vss vss nmos_slvt l=20n nfin=13 asej=1.193e-14 adej=1.193e-14 psej=7.7e-07 pdej=7.7e-07 $ sink x6.5, 32.5 uA out of the PMOS diode: the tails then carry at tt the current of the gate-at-vss tail they replace (0.26 mA in phbuf); one device, not a stack: saturated down to ibuf ~ 0.1 V
Npd1 pd1 ibuf vdd vdd pmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07 $ PMOS diode, rail side: 8 fins at 32.5 uA, the tails' density (phbuf 64 fins: x8; phbufq 256: x32), weak inversion
Npd2 ibuf ibuf pd1 vdd pmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07 $ PMOS diode, ibuf side: a stack of two as each tail, so the mirror holds
Cbuf ibuf vdd {1p*cscale}                      $ holds ibuf against the tails' gate-drain kicks, so no buffer's edge moves another's tail
* --- enable: pg to vdd turns the core and every output off
Noff pg en vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ pulls pg to vdd when en is low; lvt keeps its leakage off pg
* --- start-up: while x is near 0, su is high and Nsu3 pulls pg down; once x > ~0.2 V Nsu2 holds su low
Rsu vdd sur {1meg*rscale}                      $ weak pull-up, 0.7 uA while running (0.5 uW)
Nsu1 su enb sur vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ start-up pull-up on only when en is high
Nsu2 su x vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ detector: sinks far more than the pull-up at x = V
Nsu3 pg su vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ kick; rvt so its off leakage is < 1 nA on pg at ff_hot
Nbo ibuf en vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ pulls ibuf to vdd when en is low: every buffer's tail off
Nbn nd enb vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ holds the NMOS diode at 0 when en is low
Nsu4 su enb vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ holds su low when en is low
* --- wire load on every local net
Cw_enb enb vss {cw*cscale}
Cw_vref vref vss {cw*cscale}
Cw_dft dft vss {cw*cscale}
Cw_tbr tbr vss {cw*cscale}
Cw_tb tb vss {cw*cscale}
Cw_ts ts vss {cw*cscale}
Cw_da da vss {cw*cscale}
Cw_pg pg vss {cw*cscale}
Cw_x x vss {cw*cscale}
Cw_pc1 pc1 vss {cw*cscale}
Cw_pc2 pc2 vss {cw*cscale}
Cw_qa1 qa1 vss {cw*cscale}
Cw_qa2 qa2 vss {cw*cscale}
Cw_qb1 qb1 vss {cw*cscale}
Cw_qb2 qb2 vss {cw*cscale}
Cw_qc1 qc1 vss {cw*cscale}
Cw_qc2 qc2 vss {cw*cscale}
Cw_qd1 qd1 vss {cw*cscale}
Cw_qd2 qd2 vss {cw*cscale}
Cw_nd nd vss {cw*cscale}
Cw_pd1 pd1 vss {cw*cscale}
Cw_su su vss {cw*cscale}
Cw_sur sur vss {cw*cscale}
.ends bias
