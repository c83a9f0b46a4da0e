cbtg_tb: bootstrapped gate on-resistance through the reference cycle, with the refresh running
* Two copies of lf + cbtg share one cbtg_clk. vf is held at V by an ideal source; vc is held
* at V - 5 mV in copy m and at V + 5 mV in copy p. Ron(t) = 10 mV / (i(Vcm) - i(Vcp)): the
* difference cancels what the gate's own switching couples into vc, so Ron is the resistive
* part at every instant. Sampled from 12 to 20 ns (cycles 4 and 5 of ref, every instant at
* the 1 ps step), for V = 0.15 to 0.55 V. Third pole 1/(2 pi Ron C3), C3 = 1.47 pF x cscale.
* Last, close is pulled low for 8 ns: the gate's off resistance and its recovery.
.include kitcells.sp
.param vv=0.35 dv=5m cpulse=0
Vdd vdd 0 {vdd}
* reference: 250 MHz, 15 ps edges, through a kit inverter (ref rises at 2 ns + 4k ns)
Vrs rs 0 pulse(0 {vdd} 0 15p 15p 1.985n 4n)
Xref 0 vdd rs ref INVx2_ASAP7_75t_R
* close = 1 through a kit inverter (cpulse = 1: close low from 8 to 16 ns, for the off test)
Vcs cs 0 pwl(0 0 8n 0 8.015n {vdd*cpulse} 16n {vdd*cpulse} 16.015n 0)
Xcl 0 vdd cs close INVx1_ASAP7_75t_R
Xclk ref close pa pb vdd 0 cbtg_clk
Vvf vf 0 {vv}
Xlfm vf vcm 0 lf
Xgm vf vcm close pa pb vdd 0 cbtg
Vcm vcm 0 {vv-dv}
Xlfp vf vcp 0 lf
Xgp vf vcp close pa pb vdd 0 cbtg
Vcp vcp 0 {vv+dv}
Rcs ncs 0 {cscale}   $ carries cscale into the control block
.options method=trap
.control
let rmean = vector(5)
let rmax = vector(5)
let rmin = vector(5)
foreach k 0 1 2 3 4
  let vx = 0.15 + 0.1*$k
  alterparam vv=$&vx
  reset
  tran 1p 20n 0 1p uic
  let ron = 2*0.005/(i(vcm) - i(vcp))
  meas tran ra avg ron from=12n to=20n
  meas tran rhi max ron from=12n to=20n
  meas tran rlo min ron from=12n to=20n
  meas tran gnav avg v(xgm.gn) from=12n to=20n
  meas tran gpav avg v(xgm.gp) from=12n to=20n
  meas tran idd avg i(vdd) from=12n to=20n
  let rmean[$k] = ra
  let rmax[$k] = rhi
  let rmin[$k] = rlo
  echo "V = $&vx  Ron mean $&ra  worst-instant max $&rhi  min $&rlo ohm  gn-vf $&gnav gp $&gpav  idd $&idd A"
end
let c3 = 1.47e-12*@rcs[resistance]
echo "Ron mean over V: $&rmean"
let flatm = (vecmax(rmean) - vecmin(rmean))/vecmin(rmean)
let flatw = (vecmax(rmax) - vecmin(rmin))/vecmin(rmin)
let fpmin = 1/(2*pi*vecmax(rmax)*c3)
let fpmax = 1/(2*pi*vecmin(rmin)*c3)
echo "flatness of the mean (max-min)/min: $&flatm"
echo "flatness over every instant (max-min)/min: $&flatw"
echo "third pole min $&fpmin Hz  max $&fpmax Hz  (C3 $&c3 F)"
* close low from 8 to 16 ns at V = 0.35 V: off resistance, and the time Ron takes to come back
alterparam vv=0.35
alterparam cpulse=1
reset
tran 1p 30n 0 1p uic
let gsw = (i(vcm) - i(vcp))/(2*0.005)
meas tran gmx max gsw from=10n to=16n
meas tran gnoff max v(xgm.gn) from=10n to=16n
meas tran gpoff min v(xgm.gp) from=10n to=16n
meas tran g2 avg gsw from=26n to=30n
let roff = 1/gmx
let ron2 = 1/g2
let gback = 0.95*g2
meas tran tback when gsw=$&gback rise=last from=16n to=30n
let tb = tback - 16n
echo "close low: Ron at least $&roff ohm, gn at most $&gnoff V, gp at least $&gpoff V"
echo "close high again: Ron $&ron2 ohm from 26 ns, within 5 % of it $&tb s after close rises"
echo MIRQUAD_DECK_DONE
.endc
.end
