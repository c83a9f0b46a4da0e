ldo development deck: static error, dropout, loop, PSRR, ripple, quiescent current
* Bench sources are ideal. Load: resistor from vreg to vss, plus a 3 GHz pulsed current in tran.
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Iref vdd iref 10u
Vvc vc 0 dc 0.35 ac 1
Xldo vc en iref vreg vdd 0 ldo
Rl vreg 0 350
Il vreg 0 0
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
    let iq = -i(vdd) - v(vreg)/$&rv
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
    echo "AC iload=$iload vc=$vcv bw3_MHz=$&bw3 peak_dB=$&hpk ugf_MHz=$&ugf pm_deg=$&pm"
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
* ---- step response: vc 0.34 -> 0.36 V, light and full load; ring ripple: 1 mA +-50 % at 3 GHz
alter vvc dc = 0.35
foreach iload 0.1m 1m
  let rv = 0.35/$iload
  alter rl = $&rv
  alter vvc pwl = [ 0 0.34 2n 0.34 2.01n 0.36 ]
  tran 2p 8n
  meas tran vfin avg v(vreg) from=7n to=8n
  meas tran vpk max v(vreg) from=2n to=8n
  meas tran vini avg v(vreg) from=1.5n to=2n
  let ov = 100*(vpk-vfin)/(vfin-vini)
  echo "STEP iload=$iload vc 0.34->0.36 overshoot_pct=$&ov"
end
alter vvc dc = 0.35
alter rl = 700
alter il pulse = ( 0 1m 0 10p 10p 157p 333.3p )
tran 1p 12n
meas tran rmax max v(vreg) from=9n to=12n
meas tran rmin min v(vreg) from=9n to=12n
let rpp = (rmax-rmin)*1000
echo "RIPPLE 3GHz iload=1mA+-50% vc=0.35 vreg_pp_mV=$&rpp"
echo MIRQUAD_DECK_DONE
.endc
