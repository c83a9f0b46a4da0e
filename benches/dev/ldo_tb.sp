ldo development deck: law, alpha, dropout, top of vreg, quiescent current, enable, loop, PSRR, input capacitance, step, start-up
* The regulator has its own supply source (vddl) so that its current is read apart from the bias
* block's. vc and en come from sources through 1 kOhm (vc is a gate input: no drop at DC; .ac
* reads vreg/vc at the cell's pins and the input capacitance from the pin's current and voltage). The load stands for the ring at each level: a
* resistor drawing the level at vc = VDD/2 (vreg on the law there) and 1 pF a mA beside it (the
* ring's switched capacitance I/(V f) at 0.35 V and 3 GHz).
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
Xbias vdd icp iref idcd ibuf vdd 0 bias
Rbcp icp 0 {25k*rscale}
Rbdcd idcd 0 {25k*rscale}
Ven ens 0 {vdd}
Ren ens en {1k*rscale}
Vvc vcs 0 dc 0.35 ac 1
Rvc vcs vc {1k*rscale}
Xldo vc en iref vreg vddl 0 ldo
Rl vreg 0 400
Cl vreg 0 1p
Il vreg 0 0
.options method=trap abstol=1e-10 vntol=1e-5
.control
set noaskquit
let vdd0 = @vdd[dc]
let vh = vdd0/2
set vhs = $&vh
let vlaw = vdd0/4 + 0.325*vdd0
* ---- law over the windows at 1 mA and 2.5 mA
foreach il 1e-3 2.5e-3
  let rv = vlaw/$il
  alter rl = $&rv
  let clv = $il*1e-9
  alter cl = $&clv
  alter vvc dc = $vhs
  op
  let iop = v(vreg)/rv*1e3
  set iops = "$&iop"
  dc vvc 0.15 0.5501 0.005
  let vcs = v(vc)
  let vrs = v(vreg)
  let mx = mean(vcs)
  let my = mean(vrs)
  let alpha = mean((vcs-mx)*(vrs-my))/mean((vcs-mx)*(vcs-mx))
  let slope = deriv(vrs)
  let smin = vecmin(slope)
  let smax = vecmax(slope)
  set fit = "alpha_fit(0.15..0.55)=$&alpha local_slope(5mV)_min=$&smin max=$&smax"
  dc vvc 0.20 0.5001 0.005
  let err = (v(vreg) - 0.5*v(vc) - 0.325*vdd0)*1000
  let emax = vecmax(err)
  let emin = vecmin(err)
  set errw = "err_mV(0.20..0.50)_min=$&emin max=$&emax"
  let v31 = 0.31*vdd0
  alter vvc dc = $&v31
  op
  let e31 = (v(vreg) - 0.5*v(vc) - 0.325*vdd0)*1000
  set e31s = "$&e31"
  let v68 = 0.68*vdd0
  alter vvc dc = $&v68
  op
  let e68 = (v(vreg) - 0.5*v(vc) - 0.325*vdd0)*1000
  echo "LAW iload_mA=$iops $fit $errw err_mV@0.31vdd=$e31s @0.68vdd=$&e68"
end
* ---- dropout: vc 0.50 V with 5 mA; top of vreg (vc = VDD) at 0.1 and 1 mA
alter rl = 1e9
alter il dc = 5m
alter vvc dc = 0.5
op
let err = (v(vreg) - 0.25 - 0.325*vdd0)*1000
let vsd = vdd0 - v(vreg)
echo "DROPOUT vc=0.50 iload=5mA vreg=$&v(vreg) err_mV=$&err vdd-vreg=$&vsd vgate=$&v(xldo.g)"
alter vvc dc = $&vdd0
foreach il 1e-4 1e-3
  alter il dc = $il
  op
  let top = v(vreg)/vdd0
  echo "TOP vc=vdd iload=$il vreg=$&v(vreg) vreg/vdd=$&top"
end
* ---- quiescent current of the cell (no load, and the 0.1 mA level) and with en low
alter vvc dc = $vhs
foreach il 0 1e-4
  alter il dc = $il
  op
  let iq = -i(vddl)*1e6 - $il*1e6
  echo "IQ vc=vdd/2 iload=$il iq_uA=$&iq vreg=$&v(vreg)"
end
alter il dc = 0
alter ven dc = 0
op
let ioff = -i(vddl)*1e6
echo "DISABLED en=0 vreg=$&v(vreg) idd_uA=$&ioff"
alter ven dc = $&vdd0
* ---- closed loop vc->vreg, loop gain T = H/(0.5-H), PSRR, input capacitance, at each level
foreach il 1e-4 5e-4 1e-3 2.5e-3 5e-3
  let rv = vlaw/$il
  alter rl = $&rv
  let clv = $il*1e-9
  alter cl = $&clv
  alter vvc dc = $vhs
  alter @vvc[acmag] = 1
  alter @vdd[acmag] = 0
  alter @vddl[acmag] = 0
  ac dec 20 1e4 1e10
  let h = v(vreg)/v(vc)
  let hm = mag(h)
  let h0 = hm[0]
  let hn = hm/h0
  meas ac pole when hn=0.7071 fall=last
  let hdb = db(hn)
  meas ac peak max hdb
  let t = h/(0.5-h)
  let tm = mag(t)
  let tp = 180/pi*cph(t)
  meas ac fc when tm=1 fall=last
  meas ac phc find tp at=fc
  let pm = 180 + phc
  let cin = abs(imag(i(vvc)/v(vc)))/(2*pi*frequency)*1e15
  meas ac cin100 find cin at=100e6
  set acs = "alpha_ac=$&h0 pole_MHz=$&pole peak_dB=$&peak fc_MHz=$&fc pm_deg=$&pm cin100_fF=$&cin100"
  alter @vvc[acmag] = 0
  alter @vdd[acmag] = 1
  alter @vddl[acmag] = 1
  ac dec 10 1e4 1e7
  let ps = -db(v(vreg))
  let psmin = vecmin(ps)
  meas ac ps1 find ps at=1e6
  echo "AC iload=$il $acs psrr_min(10k..10M)_dB=$&psmin psrr1M_dB=$&ps1"
end
alter @vdd[acmag] = 0
alter @vddl[acmag] = 0
* ---- step vc 0.34 -> 0.36 V at 1 mA: overshoot and tail against an operating point at 0.36 V
let rv = vlaw/1e-3
alter rl = $&rv
alter cl = 1p
alter vvc dc = 0.36
op
let vf = v(vreg)
set vfs = $&vf
alter vvc pwl = [ 0 0.34 2n 0.34 2.01n 0.36 ]
tran 2p 24n
meas tran vpk max v(vreg) from=2n to=24n
meas tran vini avg v(vreg) from=1.5n to=2n
meas tran e5 find v(vreg) at=7.01n
meas tran e10 find v(vreg) at=12.01n
meas tran e20 find v(vreg) at=22.01n
let vfv = $vfs
let ov = 100*(vpk-vfv)/(vfv-vini)
let e5 = (e5-vfv)*1000
let e10 = (e10-vfv)*1000
let e20 = (e20-vfv)*1000
echo "STEP iload=1mA vc 0.34->0.36 overshoot_pct=$&ov tail_mV 5ns=$&e5 10ns=$&e10 20ns=$&e20"
* ---- start-up: both supplies and en ramp 0 -> VDD in 1 ns from all nodes at 0 (the bias block
* feeding iref), vc rises to VDD/2 with them; 1 mA level. Settling against the law's value.
alter vvc pwl = [ 0 0 1n $&vh ]
alter vdd pwl = [ 0 0 1n $&vdd0 ]
alter vddl pwl = [ 0 0 1n $&vdd0 ]
alter ven pwl = [ 0 0 1n $&vdd0 ]
tran 20p 300n 0 100p uic
let e = abs(v(vreg) - vlaw)*1000
meas tran t5 when e=5 fall=last
meas tran vr300 find v(vreg) at=299n
meas tran vb300 find v(xldo.vb) at=299n
meas tran vmin min v(vreg) from=1n to=300n
let e300 = (vr300 - vlaw)*1000
let eb300 = (vb300 - 0.65*vdd0)*1000
echo "STARTUP iload=1mA last_time_off_law_by_5mV_s=$&t5 vreg-law_at_300ns_mV=$&e300 vb-0.65vdd_at_300ns_mV=$&eb300 vreg_min_V=$&vmin"
echo MIRQUAD_DECK_DONE
.endc
