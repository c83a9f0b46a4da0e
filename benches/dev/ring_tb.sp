ring dev deck: ring with eight phase buffers and their next stages, vreg from an ideal source
* vreg stands for the regulator's output under its law vreg = 0.5*vc + 0.325*VDD (the regulator is
* not in this deck). Loads: ph0, ph90, ph180, ph270 each 5 fF of wire and a kit BUFx2 input; ph45
* and ph315 a 2/3 divider cell; ph135 and ph225 the duty-cycle corrector at code 64. Band bits and
* rst reach the ring through 1 kOhm from VDD-level sources; the buffers have their own supply
* (vddb) so that their power is read apart from their loads'.
* Part 1: bands 0 and 7 at vc = 0.20 V, VDD/2 and 0.50 V (vreg 0.1 + 0.325*VDD, 0.575*VDD and
*         0.25 + 0.325*VDD): frequency from ph0's rising edges over five cycles, ring power from
*         vreg and buffer power from vddb over the same cycles, ph0's lowest and highest level
*         (full rail at VDD) and its duty cycle.
* Part 2 (R7): every node at 0 (operating point at VDD = vreg = 0, no .ic); VDD ramps in 0.3 ns,
*         vreg ramps to its level in 2 ns with rst held high, rst falls at 2.2 ns; bands 0 and 7
*         at vc = 0.20 V and at VDD/2: prints the frequency and the differential swing a0 - a0b.
.include kitcells.sp
.param vr=0.35 tr=0.4n trst=0.6n bc0=0 bc1=0 bc2=0
Vdd vdd 0 pwl(0 0 0.3n {vdd})
* VDD's value for the control block
Vdda vdda 0 {vdd}
Rdda vdda 0 1meg
Vddb vddb 0 pwl(0 0 0.3n {vdd})
Vreg vreg 0 pwl(0 0 {tr} {vr})
Vb0 b0s 0 {bc0*vdd}
Vb1 b1s 0 {bc1*vdd}
Vb2 b2s 0 {bc2*vdd}
Rb0 b0s b0 {1k*rscale}
Rb1 b1s b1 {1k*rscale}
Rb2 b2s b2 {1k*rscale}
Vrst rsts 0 pwl(0 0 0.3n {vdd} {trst} {vdd} {trst+20p} 0)
Rrst rsts rst {1k*rscale}
Xring b0 b1 b2 rst a0 a1 a2 a3 a0b a1b a2b a3b vreg 0 ring
* the buffers' tail bias from the bias cell, on a steady supply and enable of its own (it
* stands at its operating point from the first instant); phbufq on the quadrature taps
Ven en 0 {vdd}
Xbias en 0 0 0 ibuf vdda 0 bias
* buffer k takes a_k (k = 0..3) or its complement (k = 4..7)
Xp0 a0 a0b en ibuf ph0 vddb 0 phbufq
Xp1 a1 a1b en ibuf ph45 vddb 0 phbuf
Xp2 a2 a2b en ibuf ph90 vddb 0 phbufq
Xp3 a3 a3b en ibuf ph135 vddb 0 phbuf
Xp4 a0b a0 en ibuf ph180 vddb 0 phbufq
Xp5 a1b a1 en ibuf ph225 vddb 0 phbuf
Xp6 a2b a2 en ibuf ph270 vddb 0 phbufq
Xp7 a3b a3 en ibuf ph315 vddb 0 phbuf
* quadrature outputs: 5 fF of wire and one kit BUFx2 input each
Cl0 ph0 0 {5f*cscale}
Cl2 ph90 0 {5f*cscale}
Cl4 ph180 0 {5f*cscale}
Cl6 ph270 0 {5f*cscale}
Xl0 0 vdd ph0 y0 BUFx2_ASAP7_75t_R
Xl2 0 vdd ph90 y2 BUFx2_ASAP7_75t_R
Xl4 0 vdd ph180 y4 BUFx2_ASAP7_75t_R
Xl6 0 vdd ph270 y6 BUFx2_ASAP7_75t_R
* 45 and 315 degrees: a 2/3 cell's clock input; 135 and 225 degrees: the corrector's input
Xd45 ph45 0 vdd md45 dv45 0 vdd 0 div23
Xd315 ph315 0 vdd md315 dv315 0 vdd 0 div23
Xc225 ph225 0 0 0 0 0 0 vdd dc225 vdd 0 dcc
Xc135 ph135 0 0 0 0 0 0 vdd dc135 vdd 0 dcc
Cw1 md45 0 {cw*cscale}
Cw2 dv45 0 {cw*cscale}
Cw3 md315 0 {cw*cscale}
Cw4 dv315 0 {cw*cscale}
Cw5 dc225 0 {cw*cscale}
Cw6 dc135 0 {cw*cscale}
.options method=trap abstol=1e-10 vntol=1e-5
.control
let vdd_v = @vdda[dc]
let vhalf = vdd_v/2
let vlo = 0.1 + 0.325*vdd_v
let vmid = 0.575*vdd_v
let vhi = 0.25 + 0.325*vdd_v
* ---- part 1: frequency and power at the window's ends and the hold
foreach band 0 7
  foreach lev 1 2 3
    if $band = 7
      alterparam bc0=1
      alterparam bc1=1
      alterparam bc2=1
    else
      alterparam bc0=0
      alterparam bc1=0
      alterparam bc2=0
    end
    if $lev = 1
      let vv = vlo
    end
    if $lev = 2
      let vv = vmid
    end
    if $lev = 3
      let vv = vhi
    end
    alterparam vr=$&vv
    alterparam tr=0.4n
    alterparam trst=0.6n
    reset
    * the slowest ring here (band 0 at vc = 0.20 V, ss_cold) runs near 0.7 GHz: 13 ns hold
    * eight periods after 2 ns of start-up; the step is 50 points a period at 5 GHz
    let tstop = 6n
    if $band = 0
      let tstop = 14n
    end
    tran 4p $&tstop 0 4p
    let t3 = 0
    let t8 = 0
    meas tran t3 WHEN v(ph0)=$&vhalf RISE=3
    meas tran t8 WHEN v(ph0)=$&vhalf RISE=8
    if t3 > 0
      if t8 > t3
        let ireg = 0
        let ibuf = 0
        meas tran ireg AVG i(vreg) FROM=$&t3 TO=$&t8
        meas tran ibuf AVG i(vddb) FROM=$&t3 TO=$&t8
        let fghz = 5/(t8 - t3)/1e9
        let pring = -ireg*vv*1e6
        let pbuf = -ibuf*vdd_v*1e6
        let omin = 0
        let omax = 0
        let tf = 0
        meas tran omin MIN v(ph0) FROM=$&t3 TO=$&t8
        meas tran omax MAX v(ph0) FROM=$&t3 TO=$&t8
        meas tran tf WHEN v(ph0)=$&vhalf FALL=1 FROM=$&t3
        let duty = 100*(tf - t3)*5/(t8 - t3)
        echo RESULT band $band vreg $&vv f_ghz $&fghz pring_uw $&pring pbuf_uw $&pbuf ph0_min_v $&omin ph0_max_v $&omax ph0_duty_pct $&duty
      else
        echo RESULT band $band vreg $&vv f_ghz FAIL fewer than 8 rising edges
      end
    else
      echo RESULT band $band vreg $&vv f_ghz FAIL fewer than 3 rising edges
    end
  end
end
* ---- part 2: start-up from a 2 ns vreg ramp, rst held over it (R7)
foreach band 0 7
  foreach lev 1 2
    if $band = 7
      alterparam bc0=1
      alterparam bc1=1
      alterparam bc2=1
    else
      alterparam bc0=0
      alterparam bc1=0
      alterparam bc2=0
    end
    if $lev = 1
      let vv = vlo
    end
    if $lev = 2
      let vv = vmid
    end
    alterparam vr=$&vv
    alterparam tr=2n
    alterparam trst=2.2n
    reset
    tran 4p 9n 0 4p
    let ta = 0
    let tb = 0
    meas tran ta WHEN v(ph0)=$&vhalf RISE=2 FROM=2.3n
    meas tran tb WHEN v(ph0)=$&vhalf RISE=4 FROM=2.3n
    let dmax = 0
    let dmin = 0
    let vd = v(a0) - v(a0b)
    meas tran dmax MAX vd FROM=7n TO=9n
    meas tran dmin MIN vd FROM=7n TO=9n
    let swing = dmax - dmin
    if tb > ta
      let fghz = 2/(tb - ta)/1e9
      echo STARTUP band $band vreg $&vv oscillates f_ghz $&fghz diff_swing_v $&swing
    else
      echo STARTUP band $band vreg $&vv NO oscillation diff_swing_v $&swing
    end
  end
end
echo MIRQUAD_DECK_DONE
.endc
.end
