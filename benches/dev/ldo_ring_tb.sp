ldo with the ring: the regulator supplies the present ring (cells/ring.sp) and its eight phase buffers
* A check of the regulator with its real load, not a characterisation of the ring. The regulator
* takes iref from the bias block and vc = VDD/2 from a source through 1 kOhm; a 0 V source (Vmr) reads the ring's
* supply current. Band 4 (b2 high) through 1 kOhm from VDD-level sources. Every buffer output sees
* 5 fF of wire and one kit BUFx2 input; the buffers have their own supply (vddb).
* The run starts from zero: every supply and source ramps up in 1 ns (uic), the regulator starts
* with rst high (the ring stopped), rst falls at 70 ns and the deck measures from 85 to 105 ns:
* ph0's frequency, vreg's mean against the law 0.5 vc + 0.325 VDD, vreg's ripple, the ring's and
* the regulator's supply currents. (The operating point of this deck does not converge.)
* Step 6 ps: 50 points a cycle at 3.3 GHz.
.include kitcells.sp
Vdd vdd 0 pwl(0 0 1n {vdd})
Vddb vddb 0 pwl(0 0 1n {vdd})
Xbias vdd icp iref idcd ibuf vdd 0 bias
Rbcp icp 0 {25k*rscale}
Rbdcd idcd 0 {25k*rscale}
Ven ens 0 pwl(0 0 1n {vdd})
Ren ens en {1k*rscale}
Vvc vcs 0 pwl(0 0 1n {vdd/2})
Rvc vcs vc {1k*rscale}
Xldo vc en iref vreg vdd 0 ldo
Vmr vreg vring 0
Vb2 b2s 0 pwl(0 0 1n {vdd})
Rb0 0 b0 {1k*rscale}
Rb1 0 b1 {1k*rscale}
Rb2 b2s b2 {1k*rscale}
Vrst rsts 0 pwl(0 0 1n {vdd} 70n {vdd} 70.02n 0)
Rrst rsts rst {1k*rscale}
Xring b0 b1 b2 rst a0 a1 a2 a3 a0b a1b a2b a3b vring 0 ring
Xp0 a0 a0b vdd ibuf ph0 vddb 0 phbufq
Xp1 a1 a1b vdd ibuf ph45 vddb 0 phbuf
Xp2 a2 a2b vdd ibuf ph90 vddb 0 phbufq
Xp3 a3 a3b vdd ibuf ph135 vddb 0 phbuf
Xp4 a0b a0 vdd ibuf ph180 vddb 0 phbufq
Xp5 a1b a1 vdd ibuf ph225 vddb 0 phbuf
Xp6 a2b a2 vdd ibuf ph270 vddb 0 phbufq
Xp7 a3b a3 vdd ibuf ph315 vddb 0 phbuf
Cl0 ph0 0 {5f*cscale}
Cl1 ph45 0 {5f*cscale}
Cl2 ph90 0 {5f*cscale}
Cl3 ph135 0 {5f*cscale}
Cl4 ph180 0 {5f*cscale}
Cl5 ph225 0 {5f*cscale}
Cl6 ph270 0 {5f*cscale}
Cl7 ph315 0 {5f*cscale}
Xl0 0 vdd ph0 y0 BUFx2_ASAP7_75t_R
Xl1 0 vdd ph45 y1 BUFx2_ASAP7_75t_R
Xl2 0 vdd ph90 y2 BUFx2_ASAP7_75t_R
Xl3 0 vdd ph135 y3 BUFx2_ASAP7_75t_R
Xl4 0 vdd ph180 y4 BUFx2_ASAP7_75t_R
Xl5 0 vdd ph225 y5 BUFx2_ASAP7_75t_R
Xl6 0 vdd ph270 y6 BUFx2_ASAP7_75t_R
Xl7 0 vdd ph315 y7 BUFx2_ASAP7_75t_R
Cw0 ens 0 {cw*cscale}
Cw6 vc 0 {cw*cscale}
Cw1 en 0 {cw*cscale}
Cw2 b0 0 {cw*cscale}
Cw3 b1 0 {cw*cscale}
Cw4 b2 0 {cw*cscale}
Cw5 rst 0 {cw*cscale}
.options method=trap abstol=1e-10 vntol=1e-5
.control
set noaskquit
tran 6p 105n uic
let vdd0 = v(vdd)[length(v(vdd))-1]
let vlaw = vdd0/4 + 0.325*vdd0
meas tran t1 when v(ph0)=0.35 rise=1 from=85n
meas tran t2 when v(ph0)=0.35 rise=21 from=85n
meas tran vavg avg v(vreg) from=85n to=105n
meas tran vmax max v(vreg) from=85n to=105n
meas tran vmin min v(vreg) from=85n to=105n
meas tran iring avg i(vmr) from=85n to=105n
meas tran ildo avg i(vdd) from=85n to=105n
let f = 20/(t2-t1)/1e9
let err = (vavg - vlaw)*1000
let rip = (vmax - vmin)*1000
let ir = iring*1e3
let itot = -ildo*1e3
echo "RING band=4 vc=vdd/2 f_GHz=$&f vreg_avg=$&vavg vreg-law_mV=$&err ripple_pp_mV=$&rip i_ring_mA=$&ir i_vdd(ldo+ring+bias)_mA=$&itot"
echo MIRQUAD_DECK_DONE
.endc
