mirquad pfd_tb: PFD up/dn widths at div lagging 50 ps, leading 50 ps and in phase; rst hold
* ref and div: 250 MHz pulses with 15 ps edges, each through a kit inverter. div's delay against
* ref is tdiv (positive: div lags). Each output carries 1 fF plus the gate of three slvt fins (the
* charge pump's switch). rst comes from a DC source through two kit inverters.
.include kitcells.sp
.param tdiv=50p krst=0
Vdd  vdd  0 {vdd}
Vh   vhalf 0 {vdd/2}
Vref refin 0 pulse({vdd} 0 1n 15p 15p 1985p 4n)
Vdiv divin 0 pulse({vdd} 0 {1n+tdiv} 15p 15p 1985p 4n)
Xr 0 vdd refin ref INVx1_ASAP7_75t_R
Xd 0 vdd divin div INVx1_ASAP7_75t_R
Vrs rstin 0 {vdd*krst}
Xs1 0 vdd rstin rstm INVx1_ASAP7_75t_R
Xs2 0 vdd rstm rst INVx1_ASAP7_75t_R
Xp ref div rst up upb dn dnb vdd 0 pfd
Cup  up  0 1f
Cupb upb 0 1f
Cdn  dn  0 1f
Cdnb dnb 0 1f
Nlu  0 up  0 0 nmos_slvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
Nlub vdd upb vdd vdd pmos_slvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
Nld  0 dn  0 0 nmos_slvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
Nldb vdd dnb vdd vdd pmos_slvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
.options method=trap
.control
set noaskquit
foreach td 50p -50p 0
  alterparam tdiv=$td
  reset
  tran 1p 10n 0 1p
  let vh = v(vhalf)[0]
  * second reference cycle: ref rises at 5 ns (mid-rail near 5.01 ns)
  meas tran uon  when v(up)=$&vh  rise=1 from=4.5n
  meas tran uoff when v(up)=$&vh  fall=1 from=4.5n
  meas tran don  when v(dn)=$&vh  rise=1 from=4.5n
  meas tran doff when v(dn)=$&vh  fall=1 from=4.5n
  meas tran ubx  when v(upb)=$&vh fall=1 from=4.5n
  meas tran dbx  when v(dnb)=$&vh fall=1 from=4.5n
  meas tran abf  when v(xp.ab)=$&vh fall=1 from=4.5n
  meas tran rr   when v(xp.r)=$&vh rise=1 from=4.5n
  meas tran qf   when v(xp.qu)=$&vh fall=1 from=4.5n
  let wup = (uoff-uon)*1e12
  let wdn = (doff-don)*1e12
  let dres = (rr-abf)*1e12
  let dclr = (qf-abf)*1e12
  let skup = (ubx-uon)*1e12
  let skdn = (dbx-don)*1e12
  echo PFD tdiv=$td up_width_ps= $&wup dn_width_ps= $&wdn
  echo PFD tdiv=$td reset_delay_ps(and_out_to_r)= $&dres and_out_to_q_clear_ps= $&dclr
  echo PFD tdiv=$td crossing_skew_ps(upb_fall-up_rise)= $&skup (dnb_fall-dn_rise)= $&skdn
  meas tran ipfd avg i(vdd) from=4n to=8n
  let ppfd = -ipfd*v(vhalf)[0]*2e6
  echo PFD tdiv=$td supply_current_A= $&ipfd power_uW(with the input inverters)= $&ppfd
end
alterparam tdiv=50p
alterparam krst=1
reset
tran 1p 10n 0 1p
meas tran upmax max v(up) from=0.5n to=10n
meas tran dnmax max v(dn) from=0.5n to=10n
meas tran ubmin min v(upb) from=0.5n to=10n
meas tran dbmin min v(dnb) from=0.5n to=10n
let vd = v(vhalf)[0]*2
let hold_ok = upmax lt 0.1*vd and dnmax lt 0.1*vd and ubmin gt 0.9*vd and dbmin gt 0.9*vd
echo PFD rst=1 up_max= $&upmax dn_max= $&dnmax upb_min= $&ubmin dnb_min= $&dbmin hold_ok= $&hold_ok
echo MIRQUAD_DECK_DONE
.endc
.end
