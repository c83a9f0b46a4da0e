ring dev deck: ring with eight phase buffers and their loads, vreg from a DC source
.include kitcells.sp
.param vr=0.35 bc0=0 bc1=0 bc2=0
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Vreg vreg 0 {vr}
* band code and reset through kit buffers
Vb0 b0s 0 {bc0*vdd}
Vb1 b1s 0 {bc1*vdd}
Vb2 b2s 0 {bc2*vdd}
Vrst rsts 0 PWL(0 {vdd} 100p {vdd} 115p 0)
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
.options method=trap
.control
let vdd_v = @vdd[dc]
let vhalf = vdd_v/2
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
    reset
    let tper = 0
    let tstop = 4n
    let tmax = 4p
    if $v < 0.3
      let tstop = 16n
      let tmax = 10p
    end
    tran 1p $&tstop 0 $&tmax
    meas tran tper TRIG v(ph0) VAL=$&vhalf RISE=3 TARG v(ph0) VAL=$&vhalf RISE=8
    meas tran t3 WHEN v(ph0)=$&vhalf RISE=8
    let ireg = 0
    let ibuf = 0
    meas tran ireg AVG i(vreg) FROM=$&t3 TO=$&tstop
    meas tran ibuf AVG i(vddb) FROM=$&t3 TO=$&tstop
    let fghz = 5/tper/1e9
    let preg = -ireg*$v*1e6
    let pbuf = -ibuf*vdd_v*1e6
    echo RESULT band $band vreg $v f_ghz $&fghz iring_ua $&ireg preg_uw $&preg pbuf_uw $&pbuf
  end
end
echo MIRQUAD_DECK_DONE
.endc
.end
