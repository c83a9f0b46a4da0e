dcc_tb: duty-cycle corrector, output buffer and duty detector of mirquad at 3.0 GHz
* Input: ideal 3.0 GHz pulse (15 ps edges, duty din) through a kit BUFx2 into dcc; trim code from
* DC sources through kit inverters; outbuf drives ck_wr = 10 fF + a kit BUFx4 + the dcd input.
* Prints: duty per code (0 32 64 65 96 127) at 44/50/56 % in, LSB at 64, edges at ck_wr and
* supply power of dcc and outbuf.
.include kitcells.sp
.param T=333.333p din=0.5 code=64 ain=1
.param b0={floor(code/1)-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)} b5={floor(code/32)-2*floor(code/64)}
.param b6={floor(code/64)-2*floor(code/128)}
Vdd vdd 0 {vdd}
Vsdcc vdcc 0 {vdd}
Vsob vob 0 {vdd}
* clock into dcc through a real driver
Vin src 0 PULSE(0 {ain*vdd} 50p 15p 15p {din*T-15p} {T})
Xdrv 0 vdd src in BUFx2_ASAP7_75t_R
* trim code: DC levels through kit inverters (source holds the complement)
Vc0 c0 0 {(1-b0)*vdd}
Vc1 c1 0 {(1-b1)*vdd}
Vc2 c2 0 {(1-b2)*vdd}
Vc3 c3 0 {(1-b3)*vdd}
Vc4 c4 0 {(1-b4)*vdd}
Vc5 c5 0 {(1-b5)*vdd}
Vc6 c6 0 {(1-b6)*vdd}
Xi0 0 vdd c0 t0 INVx1_ASAP7_75t_R
Xi1 0 vdd c1 t1 INVx1_ASAP7_75t_R
Xi2 0 vdd c2 t2 INVx1_ASAP7_75t_R
Xi3 0 vdd c3 t3 INVx1_ASAP7_75t_R
Xi4 0 vdd c4 t4 INVx1_ASAP7_75t_R
Xi5 0 vdd c5 t5 INVx1_ASAP7_75t_R
Xi6 0 vdd c6 t6 INVx1_ASAP7_75t_R
Xdcc in t0 t1 t2 t3 t4 t5 t6 dout vdcc 0 dcc
Xob dout ck vob 0 outbuf
Cwire ck 0 10f
Xld 0 vdd ck nc BUFx4_ASAP7_75t_R
* dcd input as a load on ck_wr: the gate of its complement inverter and its chopper
* (a deck with the whole dcd on ck_wr did not start: docs/notes/dcd-combined-deck-op.md)
Xdl ck ckbl vdd 0 dcdload
.subckt dcdload a y vdd vss
Nn y a vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
NP y a vdd vdd pmos_slvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
Cy y vss 0.3f
.ends dcdload
* uic: the operating point of this deck fails at some codes at ff_cold (NaN in the kit driver);
* the clock settles in the first cycles and duty is measured from the fifth.
.options method=trap
.control
* ---- duty against code, three input duties ----
foreach dd 0.44 0.5 0.56
 foreach cc 0 32 64 65 96 127
  alterparam code = $cc
  alterparam din = $dd
  reset
  tran 0.5p 3.4n 0 1p uic
  let vd = v(vdd)[0]
  let vh = vd/2
  meas tran tr1 when v(ck)=$&vh rise=5
  meas tran tf1 when v(ck)=$&vh fall=5
  meas tran tr2 when v(ck)=$&vh rise=8
  meas tran tf2 when v(ck)=$&vh fall=8
  let dck = 100*((tf1-tr1)+(tf2-tr2))/(2*333.333e-12)
  meas tran ir1 when v(in)=$&vh rise=5
  meas tran if1 when v(in)=$&vh fall=5
  let din_meas = 100*(if1-ir1)/333.333e-12
  echo "DUTY din $dd code $cc in_pct $&din_meas ckwr_pct $&dck"
  if $cc = 64
   let v1 = 0.1*vd
   let v9 = 0.9*vd
   meas tran trise trig v(ck) val=$&v1 rise=6 targ v(ck) val=$&v9 rise=6
   meas tran tfall trig v(ck) val=$&v9 fall=6 targ v(ck) val=$&v1 fall=6
   meas tran idcc avg i(vsdcc) from=2.0n to=3.0n
   meas tran iob avg i(vsob) from=2.0n to=3.0n
   let pdcc = -idcc*vd*1e6
   let pob = -iob*vd*1e6
   echo "EDGE din $dd trise_ps $&trise tfall_ps $&tfall"
   echo "POWER din $dd dcc_uW $&pdcc outbuf_uW $&pob"
  end
 end
end
echo MIRQUAD_DECK_DONE
.endc
