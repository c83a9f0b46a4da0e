vhold_tb: hold switch settling of vf and vc from 0 V, and leakage when released
* Settling: lf + vhold + cbtg held open and parked (close = gen = 0, pa = pb = 0); vf, vc and C2's node start at
* 0 V (.ic) and hold rises at 1 ns. For each code hsel1 hsel0 = 00, 01, 10, 11 the deck prints the tap as
* reached (op), the nominal k VDD, and the errors of vf, vc and C2's node (xlf.vz) 150 ns after hold
* rises and 768 ns after (power-up 128 ns plus a 640 ns search, when the loop closes).
* Leakage: a second vhold, released (hold = 0), with vf = vc = V held by ideal sources: the
* current into vc and into vf, and the current it draws from its own supply, V = 0.15/0.35/0.55.
.include kitcells.sp
.param c0=0 c1=0 vl=0.35 hon=0
Vdd vdd 0 {vdd}
* hold through a kit buffer, the codes through kit inverters (their sources carry the complement)
Vhs hs 0 pwl(0 {vdd*hon} 1n {vdd*hon} 1.1n {vdd})   $ hold rises at 1 ns (100 ps into the kit buffer: a control, not a clock) (hon = 1: held from the start, for the op)
Xhold 0 vdd hs hold BUFx2_ASAP7_75t_R
Vs0 s0 0 {vdd*(1-c0)}
Xs0 0 vdd s0 hsel0 INVx1_ASAP7_75t_R
Vs1 s1 0 {vdd*(1-c1)}
Xs1 0 vdd s1 hsel1 INVx1_ASAP7_75t_R
* gate open and parked: close = gen = 0, pa = pb = 0
Vcl cls 0 {vdd}
Xcl 0 vdd cls close INVx1_ASAP7_75t_R
Xpz 0 vdd cls p0 INVx1_ASAP7_75t_R
Xlf vf vc 0 lf
Xg vf vc close p0 p0 p0 vdd 0 cbtg
Xh hold hsel0 hsel1 vf vc vdd 0 vhold
Cldo vc 0 {30f*cscale}   $ regulator input on vc
* leakage copy, released
Vddl vddl 0 {vdd}
Vhl hl 0 {vdd}
Xhl 0 vdd hl holdl INVx1_ASAP7_75t_R
Xl holdl hsel0 hsel1 vfl vcl vddl 0 vhold
Vfl vfl 0 {vl}
Vcl2 vcl 0 {vl}
.ic v(vf)=0 v(vc)=0 v(xlf.vz)=0
.options method=trap trtol=1 chgtol=1e-18 rshunt=1e12   $ defaults: the step collapsed where hold rises; rshunt (1 pA/V) helps the op
.control
let kt = vector(4)
let kt[0] = 0.5
let kt[1] = 0.31
let kt[2] = 0.68
let kt[3] = 0.5
foreach k 0 1 2 3
  if $k = 0
    alterparam c0=0
    alterparam c1=0
  end
  if $k = 1
    alterparam c0=1
    alterparam c1=0
  end
  if $k = 2
    alterparam c0=0
    alterparam c1=1
  end
  if $k = 3
    alterparam c0=1
    alterparam c1=1
  end
  alterparam hon=1
  reset
  op
  let vdc = v(vdd)
  let ktap = kt[$k]
  let knom = ktap*vdc
  let vfdc = v(vf)
  let vcdc = v(vc)
  set vfdc = "$&vfdc"
  set vcdc = "$&vcdc" 
  let idh = -i(vdd)
  let dvf = vfdc - knom
  let dvc = vcdc - knom
  echo "code $k: nominal $&knom V  tap reached vf $&vfdc vc $&vcdc (vs nominal $&dvf $&dvc)  supply $&idh A"
  alterparam hon=0
  reset
  tran 1p 1600n 0 100p
  meas tran f150 find v(vf) at=151n
  meas tran c150 find v(vc) at=151n
  meas tran z150 find v(xlf.vz) at=151n
  meas tran f768 find v(vf) at=769n
  meas tran c768 find v(vc) at=769n
  meas tran z768 find v(xlf.vz) at=769n
  let ef150 = f150 - $vfdc
  let ec150 = c150 - $vcdc
  let ez150 = z150 - $vfdc
  let ef768 = f768 - $vfdc
  let ec768 = c768 - $vcdc
  let ez768 = z768 - $vfdc
  echo "code $k: error at 150 ns vf $&ef150 vc $&ec150 vz $&ez150 V; at 768 ns vf $&ef768 vc $&ec768 vz $&ez768 V"
  let vcth = $vcdc - 0.002
  let vfth = $vfdc - 0.002
  meas tran tcs when v(vc)=$&vcth cross=1
  meas tran tfs when v(vf)=$&vfth cross=1
  let tcs1 = tcs - 1n
  let tfs1 = tfs - 1n
  echo "code $k: vc within 2 mV at $&tcs1 s; vf within 2 mV at $&tfs1 s after hold rises"
end
alterparam c0=0
alterparam c1=0
foreach v 0.15 0.35 0.55
  alterparam vl=$v
  reset
  op
  let ilc = -i(vcl2)
  let ilf = -i(vfl)
  let ild = -i(vddl)
  echo "released, V = $v: into vc $&ilc A, into vf $&ilf A, from vdd $&ild A"
end
echo MIRQUAD_DECK_DONE
.endc
.end
