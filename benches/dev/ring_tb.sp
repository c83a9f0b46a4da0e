ring dev deck: ring with eight phase buffers and their loads, vreg from an ideal source
* Part 1: band 0 and band 7 at vreg 0.20, 0.35, 0.50 V (vreg stepped up in 100 ps from 0, so the
*         operating point is the all-zero one; rst released at 200 ps): frequency from ph0 rising edges over
*         five cycles (rises 3 to 8), ring current from vreg and buffer current from vddb.
* Part 2 (R7): vreg ramped from 0 to 0.35 V in 2 ns with every node at 0 (operating point at
*         vreg = 0, no .ic), rst high during the ramp and released at 2.2 ns, bands 0 and 7:
*         prints the frequency and the differential swing a0 - a0b after start-up.
.include kitcells.sp
.param vr=0.35 v0=0.35 tr=50p trst=150p bc0=0 bc1=0 bc2=0
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Vreg vreg 0 PWL(0 {v0} {tr} {vr})
* band code and reset reach the ring through kit buffers
Vb0 b0s 0 {bc0*vdd}
Vb1 b1s 0 {bc1*vdd}
Vb2 b2s 0 {bc2*vdd}
Vrst rsts 0 PWL(0 {vdd} {trst} {vdd} {trst+15p} 0)
Xdb0 0 vdd b0s b0 BUFx2_ASAP7_75t_R
Xdb1 0 vdd b1s b1 BUFx2_ASAP7_75t_R
Xdb2 0 vdd b2s b2 BUFx2_ASAP7_75t_R
Xdr 0 vdd rsts rst BUFx2_ASAP7_75t_R
Xring b0 b1 b2 rst a0 a1 a2 a3 a0b a1b a2b a3b vreg 0 ring
* buffer k takes a_k (k = 0..3) or its complement (k = 4..7)
Xp0 a0 a0b ph0 vddb 0 phbuf
Xp1 a1 a1b ph45 vddb 0 phbuf
Xp2 a2 a2b ph90 vddb 0 phbuf
Xp3 a3 a3b ph135 vddb 0 phbuf
Xp4 a0b a0 ph180 vddb 0 phbuf
Xp5 a1b a1 ph225 vddb 0 phbuf
Xp6 a2b a2 ph270 vddb 0 phbuf
Xp7 a3b a3 ph315 vddb 0 phbuf
* each output: 5 fF of wire and one kit BUFx2 input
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
.options method=trap abstol=1e-10 vntol=1e-5
.control
let vdd_v = @vdd[dc]
let vhalf = vdd_v/2
* ---- part 1: frequency and currents
foreach band 0 7
  foreach v 0.20 0.35 0.50
    if $band = 7
      alterparam bc0=1
      alterparam bc1=1
      alterparam bc2=1
    else
      alterparam bc0=0
      alterparam bc1=0
      alterparam bc2=0
    end
    alterparam vr=$v
    alterparam v0=0
    alterparam tr=100p
    alterparam trst=200p
    reset
    * run length: eight periods of the slowest band at this vreg; step at most 3 ps
    let tstop = 4n
    if $v < 0.4
      let tstop = 6n
    end
    if $v < 0.3
      let tstop = 26n
    end
    let tmax = 3p
    tran 1p $&tstop 0 $&tmax
    let tper = 0
    let t3 = 0
    let t8 = 0
    meas tran t3 WHEN v(ph0)=$&vhalf RISE=3
    meas tran t8 WHEN v(ph0)=$&vhalf RISE=8
    let tper = t8 - t3
    if t3 > 0
      if t8 > t3
        let ireg = 0
        let ibuf = 0
        meas tran ireg AVG i(vreg) FROM=$&t3 TO=$&t8
        meas tran ibuf AVG i(vddb) FROM=$&t3 TO=$&t8
        let fghz = 5/tper/1e9
        let tf = 0
        let t90 = 0
        let t180 = 0
        meas tran tf WHEN v(ph0)=$&vhalf FALL=1 FROM=$&t3
        meas tran t90 WHEN v(ph90)=$&vhalf RISE=1 FROM=$&t3
        meas tran t180 WHEN v(ph180)=$&vhalf RISE=1 FROM=$&t3
        let duty = 100*(tf - t3)*5/tper
        let q90 = 360*(t90 - t3)*5/tper
        let q180 = 360*(t180 - t3)*5/tper
        echo PHASE band $band vreg $v ph0_duty_pct $&duty ph90_deg $&q90 ph180_deg $&q180
        let pring = -ireg*$v*1e6
        let pbuf = -ibuf*vdd_v*1e6
        let iring = -ireg*1e6
        let ibufu = -ibuf*1e6
        echo RESULT band $band vreg $v f_ghz $&fghz iring_ua $&iring pring_uw $&pring ibuf_ua $&ibufu pbuf_uw $&pbuf
      else
        echo RESULT band $band vreg $v f_ghz FAIL fewer than 8 rising edges
      end
    else
      echo RESULT band $band vreg $v f_ghz FAIL fewer than 3 rising edges
    end
  end
end
* ---- part 2: start-up from a vreg ramp (R7)
foreach band 0 7
  if $band = 7
    alterparam bc0=1
    alterparam bc1=1
    alterparam bc2=1
  else
    alterparam bc0=0
    alterparam bc1=0
    alterparam bc2=0
  end
  alterparam vr=0.35
  alterparam v0=0
  alterparam tr=2n
  alterparam trst=2.2n
  reset
  tran 1p 5.5n 0 3p
  let ta = 0
  let tb = 0
  meas tran ta WHEN v(ph0)=$&vhalf RISE=2 FROM=2.3n
  meas tran tb WHEN v(ph0)=$&vhalf RISE=5 FROM=2.3n
  let dmax = 0
  let dmin = 0
  let vd = v(a0) - v(a0b)
  meas tran dmax MAX vd FROM=4n TO=5.5n
  meas tran dmin MIN vd FROM=4n TO=5.5n
  let swing = dmax - dmin
  if tb > ta
    let fghz = 3/(tb - ta)/1e9
    echo STARTUP band $band vreg 0.35 oscillates f_ghz $&fghz diff_swing_v $&swing
  else
    echo STARTUP band $band vreg 0.35 NO oscillation diff_swing_v $&swing
  end
end
echo MIRQUAD_DECK_DONE
.endc
.end
