ldo development deck: static error, dropout, loop, PSRR, settling tail, start-up, ripple, quiescent current
* Bench sources are ideal. Load: resistor from vreg to vss, plus a 3 GHz pulsed current in tran.
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Iref vdd iref 10u
Vvc vc vcs dc 0.35 ac 1
Vstep vcs 0 dc 0
Xldo vc en iref vreg vdd 0 ldo
Rl vreg 0 350
Il vreg 0 0
* Second copy for start-up with the ring as load: its own supply (0 V until the start-up test
* ramps it 0 -> VDD in 1 ns), the bias block feeding iref through a current probe, vc from an
* ideal source (0.36 V, then a 20 mV step at 50 ns).
.include kitcells.sp
Vddr vddr 0 dc 0
Xbias vddr biout_cp biref2 biout_dcd vddr 0 bias
Rbcp biout_cp 0 25k
Rbdcd biout_dcd 0 25k
Vmir biref2 iref2 dc 0
Xldor vcr vddr iref2 rvreg vddr 0 ldo
Vvcr vcr 0 dc 0.36
Vring rstin 0 dc {vdd}
Xrst 0 vdd rstin rst INVx1_ASAP7_75t_R
Xring vdd vdd vdd rst ra0 ra1 ra2 ra3 ra0b ra1b ra2b ra3b rvreg 0 ring
Cr0 ra0 0 1f
Cr1 ra1 0 1f
Cr2 ra2 0 1f
Cr3 ra3 0 1f
Cr4 ra0b 0 1f
Cr5 ra1b 0 1f
Cr6 ra2b 0 1f
Cr7 ra3b 0 1f
.control
set noaskquit
let vdd0 = @vdd[dc]
* ---- static error vreg - vc
foreach iload 0.1m 1m
  foreach vcv 0.20 0.35 0.50
    alter vvc dc = $vcv
    let rv = $vcv/$iload
    alter rl = $&rv
    op
    let err = (v(vreg)-v(vc))*1000
    let iq = (-i(vdd) - v(vreg)/$&rv)*1e6
    echo "STATIC iload=$iload vc=$vcv err_mV=$&err vg=$&v(xldo.g) iq_uA=$&iq"
  end
end
* ---- dropout: vc raised to 0.515 V and to vdd, 1 mA load
alter rl = 1e9
alter il dc = 1m
alter vvc dc = 0.515
op
let err = (v(vreg)-v(vc))*1000
echo "DROPOUT vc=0.515 iload=1mA vreg=$&v(vreg) err_mV=$&err vg=$&v(xldo.g)"
alter vvc dc = $&vdd0
op
let drop = $&vdd0 - v(vreg)
echo "DROPOUT vc=vdd iload=1mA vreg=$&v(vreg) dropout=$&drop"
* ---- R9: highest vreg, vc at vdd, light load
alter il dc = 0.1m
op
echo "R9 vc=vdd iload=0.1mA vreg_max=$&v(vreg)"
alter il dc = 0
* ---- quiescent current (no load, vc 0.35)
alter rl = 1e9
alter vvc dc = 0.35
op
let iq = -i(vdd)*1e6
echo "IQ vc=0.35 noload iq_uA=$&iq"
* ---- closed loop and loop gain L = H/(1-H) (unity feedback), PSRR
foreach iload 0.1m 1m
  foreach vcv 0.20 0.35 0.50
    alter vvc dc = $vcv
    let rv = $vcv/$iload
    alter rl = $&rv
    alter @vvc[acmag] = 1
    alter @vdd[acmag] = 0
    ac dec 40 1e5 1e11
    let h = v(vreg)
    let lg = h/(1-h)
    let lm = mag(lg)
    let lp = 180/pi*cph(lg)
    let hdb = db(h)
    meas ac bw3 when hdb=-3
    meas ac hpk max hdb
    meas ac ugf when lm=1
    meas ac phu find lp at=ugf
    let pm = 180 + phu
    let cin = abs(imag(i(vvc)))/(2*pi*frequency)*1e15
    meas ac cin100 find cin at=100e6
    echo "AC iload=$iload vc=$vcv bw3_MHz=$&bw3 peak_dB=$&hpk ugf_MHz=$&ugf pm_deg=$&pm cin_fF=$&cin100"
    alter @vvc[acmag] = 0
    alter @vdd[acmag] = 1
    ac dec 20 1e5 1e10
    let ps = -db(v(vreg))
    meas ac ps1 find ps at=1e6
    meas ac ps10 find ps at=10e6
    meas ac psmin min ps from=1e5 to=10e6
    echo "PSRR iload=$iload vc=$vcv psrr1M_dB=$&ps1 psrr10M_dB=$&ps10 min_to_10M_dB=$&psmin"
  end
end
alter @vdd[acmag] = 0
* ---- step response and settling tail: vc 0.34 -> 0.36 V, light and full load; the final value
* comes from an operating point at vc 0.36 V with the same load
alter vvc dc = 0.35
foreach iload 0.1m 1m
  let rv = 0.35/$iload
  alter rl = $&rv
  alter vstep dc = 0.01
  op
  let vf = v(vreg)
  set vfs = $&vf
  alter vstep pwl = [ 0 -0.01 2n -0.01 2.01n 0.01 ]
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
  echo "STEP iload=$iload vc 0.34->0.36 overshoot_pct=$&ov tail_mV 5ns=$&e5 10ns=$&e10 20ns=$&e20"
end
alter vstep pwl = [ 0 0 1n 0 ]
alter vvc dc = 0.35
alter rl = 700
alter il pulse = [ 0 1m 0 10p 10p 157p 333.3p ]
tran 1p 12n
meas tran rmax max v(vreg) from=9n to=12n
meas tran rmin min v(vreg) from=9n to=12n
let rpp = (rmax-rmin)*1000
meas tran iavg avg i(vdd) from=9n to=12n
let iavg = -iavg*1e3
echo "RIPPLE 3GHz iload=1mA+-50% vc=0.35 vreg_pp_mV=$&rpp supply_mA=$&iavg"
* ---- enable low: pass off, vreg pulled to 0, bias off
alter il pulse = [ 0 0 0 10p 10p 157p 333.3p ]
alter ven dc = 0
op
let ioff = -i(vdd)*1e6
echo "DISABLED en=0 vreg=$&v(vreg) idd_uA=$&ioff (includes the 10 uA iref source)"
alter ven dc = $&vdd0
* ---- start-up with the ring as load (band 7): VDD 0 -> vdd in 1 ns, every node at 0 (uic), the
* bias block feeding iref, vc 0.36 V; ring reset released at 2 ns. Then vc 0.36 -> 0.38 V at 50 ns.
* Settling is judged on 1 ns means (they remove the ring's 3 GHz ripple); final value = 46..50 ns mean.
alter rl = 1e12
alter vddr pwl = [ 0 0 1n $&vdd0 ]
alter vvcr pwl = [ 0 0.36 50n 0.36 50.01n 0.38 ]
alter vring pwl = [ 0 0 2n 0 2.015n $&vdd0 ]
tran 2p 80n uic
meas tran su_f avg v(rvreg) from=46n to=50n
meas tran su_st when v(rvreg)=0.01 rise=1
meas tran su_i0 avg i(vmir) from=46n to=50n
let su_i9 = 0.9*su_i0
meas tran su_ib when i(vmir)=$&su_i9 rise=1
set tlast = 0
let tc = 1.5e-9
while tc < 46e-9
  let ta = tc - 0.5e-9
  let tb = tc + 0.5e-9
  meas tran mavg avg v(rvreg) from=$&ta to=$&tb
  if abs(mavg - su_f) > 0.2e-3
    set tlast = $&tc
  end
  let tc = tc + 0.5e-9
end
foreach tp 2 4 6 8 10 12 14 16 20 25 30
  let ta = ($tp - 0.5)*1e-9
  let tb = ($tp + 0.5)*1e-9
  meas tran mv avg v(rvreg) from=$&ta to=$&tb
  meas tran mi avg i(vmir) from=$&ta to=$&tb
  let mv = (mv - su_f)*1000
  let mi = mi*1e6
  echo "STARTUP_T t_ns=$tp vreg-final_mV=$&mv iref_uA=$&mi"
end
let su_st = su_st*1e9
let su_ib = su_ib*1e9
let su_i0 = su_i0*1e6
echo "STARTUP ring band7 vc=0.36 vreg_final=$&su_f vreg>10mV_at_ns=$&su_st iref_final_uA=$&su_i0 iref>90%_at_ns=$&su_ib last_1ns_mean_off_by_0.2mV_at_s=$tlast"
meas tran rgf2 avg v(rvreg) from=76n to=80n
meas tran rg5 avg v(rvreg) from=54.5n to=55.5n
meas tran rg10 avg v(rvreg) from=59.5n to=60.5n
meas tran rg20 avg v(rvreg) from=69.5n to=70.5n
let rg5 = (rg5-rgf2)*1000
let rg10 = (rg10-rgf2)*1000
let rg20 = (rg20-rgf2)*1000
echo "RINGSTEP vc 0.36->0.38 at 50 ns, 1 ns means minus the 76..80 ns mean: tail_mV 5ns=$&rg5 10ns=$&rg10 20ns=$&rg20 final=$&rgf2"
meas tran rgmax max v(rvreg) from=46n to=50n
meas tran rgmin min v(rvreg) from=46n to=50n
meas tran rgi avg i(vddr) from=46n to=50n
meas tran t1 when v(ra0)=0.17 rise=130
meas tran t2 when v(ra0)=0.17 rise=140
let rgerr = (su_f-0.36)*1000
let rgpp = (rgmax-rgmin)*1000
let rgf = 10/(t2-t1)/1e9
let rgi = -rgi*1e3
echo "RING band7 vc=0.36 vreg_avg=$&su_f err_mV=$&rgerr ripple_pp_mV=$&rgpp f_GHz=$&rgf ldo+ring+bias_mA=$&rgi"
echo MIRQUAD_DECK_DONE
.endc
