* mirquad: supply-regulated ring PLL with a switched loop filter and a duty-cycle corrector.
* Top level: the hierarchy of the leaf blocks in cells/, .included by the benches after the
* leaves (it is not a leaf cell of the signoff configuration). Block diagram and ports: the
* architecture, sections "Block diagram" and "Blocks".
*
* Two levels: pllcore (references, phase detector, pump, switched filter with the gate and the
* hold, regulator) and mirquad (pllcore with the ring, the phase buffers, the divider and the
* write-clock path). The loop bench's settling run puts a behavioural ring and divider, fitted at
* the corner, around pllcore (the specification's two-run form); every other deck uses mirquad,
* whose nets vf, vc and vreg are pllcore's ports (so probes read xdut.vf, xdut.vc, xdut.vreg, and
* C2's node is xdut.xcore.xlf.vz).
*
* Inputs: refclk (250 MHz), en (bias and regulator on), gate_en (the gate's bootstrap domain and
* its refresh clock run; 0 parks them: R20), band[2:0], icp[3:0], nsel[2:0], hold,
* hsel[1:0], close, cp_en, ring_rst, trim[6:0], dcd_clk, dcd_chop (all VDD-level, from the
* controller). Outputs: ph0 ph90 ph180 ph270 (quadrature strobe phases, each for 5 fF of wire
* and one BUFx2 input), ck_wr (write clock, after the duty-cycle corrector), div_clk, dcd_out.
.subckt pllcore refclk en gen icp0 icp1 icp2 icp3 hold hsel0 hsel1 close cp_en div_clk
+ vf vc vreg iref_dcd ibuf vdd vss
* references
Xbias en iref_cp iref_ldo iref_dcd ibuf vdd vss bias
* phase detector: held cleared while cp_en is low, so the loop closes on a cleared PFD at a
* reference edge; the pump itself is enabled with the bias (en), so that its replica loop and
* amplifiers have settled long before the close: enabled by cp_en, the pump's UP sources came
* up some 40 ns after the close (pbias pulled down from VDD by the replica loop), while DN
* worked at once (the note on the pump's enable)
Nrn pfd_rst cp_en vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ glue inverter: drives one PFD clear input
Nrp pfd_rst cp_en vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ glue inverter: slow edges are harmless here
Xpfd refclk div_clk pfd_rst up upb dn dnb vdd vss pfd
Xcp up upb dn dnb en icp0 icp1 icp2 icp3 iref_cp vf vdd vss cp
* switched loop filter: R2-C2-C1 on vf; the bootstrapped gate (R3, SW1) to vc; C3 on vc
Xlf vf vc vss lf
Xgate vf vc close gen pa pb vdd vss cbtg
Xgclk refclk close gen pa pb vdd vss cbtg_clk
Xhold hold hsel0 hsel1 vf vc vdd vss vhold
* regulator of the ring's supply
Xldo vc en iref_ldo vreg vdd vss ldo
* wire loads of the nets between blocks (local nets: 0.15 fF each)
Cw_vf vf vss {cw*wgate*cscale}
Cw_vc vc vss {cw*wgate*cscale}
Cw_pa pa vss {cw*wgate*cscale}
Cw_pb pb vss {cw*wgate*cscale}
Cw_gen gen vss {cw*cscale}
Cw_up up vss {cw*cscale}
Cw_upb upb vss {cw*cscale}
Cw_dn dn vss {cw*cscale}
Cw_dnb dnb vss {cw*cscale}
Cw_rst pfd_rst vss {cw*cscale}
Cw_icp iref_cp vss {cw*cscale}
Cw_ildo iref_ldo vss {cw*cscale}
.ends pllcore

.subckt mirquad refclk en gate_en band0 band1 band2 icp0 icp1 icp2 icp3 nsel0 nsel1 nsel2
+ hold hsel0 hsel1 close cp_en ring_rst trim0 trim1 trim2 trim3 trim4 trim5 trim6
+ dcd_clk dcd_chop ph0 ph90 ph180 ph270 ck_wr div_clk dcd_out vdd vss
* the loop's analog core: references, PFD, pump, switched filter, gate, hold, regulator
Xcore refclk en gate_en icp0 icp1 icp2 icp3 hold hsel0 hsel1 close cp_en div_clk vf vc vreg iref_dcd
+ ibuf vdd vss pllcore
* the ring on the regulator's output
Xring band0 band1 band2 ring_rst a0 a1 a2 a3 a0b a1b a2b a3b vreg vss ring
* eight phase buffers, 45 degrees apart; the four quadrature outputs see one load (R3) and are the
* larger phbufq (R24); the tails' bias line ibuf comes from the bias cell in pllcore, en turns them off
Xb000 a0 a0b en ibuf ph0 vdd vss phbufq
Xb045 a1 a1b en ibuf ph45 vdd vss phbuf
Xb090 a2 a2b en ibuf ph90 vdd vss phbufq
Xb135 a3 a3b en ibuf ph135 vdd vss phbuf
Xb180 a0b a0 en ibuf ph180 vdd vss phbufq
Xb225 a1b a1 en ibuf ph225 vdd vss phbuf
Xb270 a2b a2 en ibuf ph270 vdd vss phbufq
Xb315 a3b a3 en ibuf ph315 vdd vss phbuf
* divider on the 45-degree phase; the write clock path on the 225-degree phase
Xdiv ph45 nsel0 nsel1 nsel2 en div_clk vdd vss div
Xdcc ph225 trim0 trim1 trim2 trim3 trim4 trim5 trim6 ckd vdd vss dcc
Xob ckd ck_wr vdd vss outbuf
Xdcd ck_wr dcd_clk dcd_chop en dcd_out vdd vss dcd
* copies of the corrector and divider inputs on the 135- and 315-degree phases, so that each
* differential tap pair carries the same load (R3)
Xdcc_dummy ph135 trim0 trim1 trim2 trim3 trim4 trim5 trim6 ckd_dummy vdd vss dcc
Xdiv_dummy ph315 vss vdd mod_dummy div23_out_dummy vss vdd vss div23
* wire loads of the nets between blocks (local nets: 0.15 fF each)
Cw_vreg vreg vss {cw*cscale}
Cw_idcd iref_dcd vss {cw*cscale}
Cw_ibuf ibuf vss {cw*cscale}
Cw_p45 ph45 vss {cw*cscale}
Cw_p135 ph135 vss {cw*cscale}
Cw_p225 ph225 vss {cw*cscale}
Cw_p315 ph315 vss {cw*cscale}
Cw_ckd ckd vss {cw*cscale}
Cw_ckdd ckd_dummy vss {cw*cscale}
Cw_dvd div23_out_dummy vss {cw*cscale}
Cw_mdd mod_dummy vss {cw*cscale}
Cw_div div_clk vss {cw*cscale}
.ends mirquad
