cbtg_tb: the bootstrapped gate at one vf level with its refresh running, opened and closed again
* Development deck: python3 tools/rundeck.py benches/dev/cbtg_tb.sp --corner tt [-P ...]. The bench
* benches/cbtg.py makes the gate's figures (every level, the cold start, terminal and junction
* checks); this deck is for the waveforms of one level. vf is held at vv by a source through
* 100 ohm, vc is pulled 20 mV below it through 2 kohm onto C3 (in lf) and 40 fF standing for the
* regulator's input (measured by the bench: 36 to 41 fF over the corners), the reference comes
* through a bench inverter; gen is high from the supply ramp; close is high, low from 60 to 100 ns,
* high again.
* Ron = (vf - vc) / i(vam), the current through the gate's vc port. Step control as in the bench
* (the note on the gate bench's time step: the finer of its two settings).
.param vv=0.35
Vdd vdd 0 pwl(0 0 4n {vdd})
Vrf rfs 0 pulse(0 {vdd} 2n 20p 20p 1.98n 4n)
Nrf1 ref rfs 0 0 nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ bench driver of ref
Nrf2 ref rfs vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ bench driver of ref
Cw_ref ref 0 {cw*cscale}
Vcl cls 0 pwl(0 0 4n {vdd} 60n {vdd} 60.02n 0 100n 0 100.02n {vdd})
Rcl cls close {1k*rscale}
Vgn gns 0 pwl(0 0 4n {vdd})
Rgn gns gen {1k*rscale}
Cw_gen gen 0 {cw*cscale}
Cw_close close 0 {cw*cscale}
Xclk ref close gen pa pb vdd 0 cbtg_clk
Cw_pa pa 0 {cw*wgate*cscale}
Cw_pb pb 0 {cw*wgate*cscale}
Vvf vfs 0 pwl(0 0 4n {vv})
Rvf vfs vf {100*rscale}
Xlf vf vc3 0 lf
Vamc vc vc3 0
Xg vf vcg close gen pa pb vdd 0 cbtg
Vam vcg vc 0
Rt vc vt 2k
Vt vt 0 pwl(0 0 4n {vv-0.02})
Cldo vc 0 {40f*cscale}
Cw_vc vc 0 {cw*wgate*cscale}
.options method=gear chgtol=1e-18 trtol=7
.control
set filetype=binary
tran 2p 120n 0 80p uic
let ron = (v(vf) - v(vcg))/i(vam)
meas tran rmean avg ron from=53n to=57n
meas tran rmax max ron from=53n to=57n
meas tran rmin min ron from=53n to=57n
meas tran gmo max v(xg.gm) from=80n to=100n
meas tran gpo min v(xg.gp) from=80n to=100n
meas tran r2 avg ron from=109n to=113n
echo "closed: Ron mean $&rmean ohm, every instant $&rmin to $&rmax ohm (53 to 57 ns)"
echo "open (80 to 100 ns): gm at most $&gmo V, gp at least $&gpo V (vf = vv)"
echo "closed again: Ron mean $&r2 ohm (109 to 113 ns)"
write cbtg_tb.raw
echo MIRQUAD_DECK_DONE
.endc
.end
