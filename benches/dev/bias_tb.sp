bias_tb: bias outputs into diode NMOS loads, supply current, VDD sweep, enable, start-up from a VDD ramp
.include kitcells.sp
Vdd vdd 0 {vdd}
Ven enin 0 0
Xen 0 vdd enin en INVx1_ASAP7_75t_R
X1 en icp ildo idcd ibuf vdd 0 bias
* loads: diode NMOS as in the destination blocks (stack of two slvt), each through a 0 V meter
Vmcp icp lcp 0
Nl1 lcp lcp l1 0 nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nl2 l1 lcp 0 0 nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Vmldo ildo lldo 0
Nl3 lldo lldo l3 0 nmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Nl4 l3 lldo 0 0 nmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Vmdcd idcd ldcd 0
Nl5 ldcd ldcd l5 0 nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nl6 l5 ldcd 0 0 nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
* start-up copy: its own supply ramps 0 -> vdd in 100 ns from all nodes at 0, en follows the supply
Vdd2 vdd2 0 pwl(0 0 10n 0 110n {vdd})
Xen2 0 vdd2 0 en2 INVx1_ASAP7_75t_R
X2 en2 icp2 ildo2 idcd2 ibuf2 vdd2 0 bias
Vm2 icp2 l2cp 0
Nl7 l2cp l2cp l7 0 nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nl8 l7 l2cp 0 0 nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nl9 ildo2 ildo2 l9 0 nmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Nl10 l9 ildo2 0 0 nmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Nl11 idcd2 idcd2 l11 0 nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nl12 l11 idcd2 0 0 nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
.control
op
let itot = -i(Vdd)
let iout = i(Vmcp) + i(Vmldo) + i(Vmdcd)
echo "BIAS nominal supply"
print i(Vmcp) i(Vmldo) i(Vmdcd) itot
let iown = itot - iout
let pown_uW = iown*v(vdd)*1e6
print iown pown_uW
print v(icp) v(ildo) v(idcd) v(x1.x) v(x1.vref) v(x1.pg) v(x1.su)
echo "BIAS VDD sweep 0.665 .. 0.735"
dc Vdd 0.665 0.735 0.035
print i(Vmcp) i(Vmldo) i(Vmdcd) -i(Vdd)
echo "BIAS en low"
alter Ven dc=0.7
op
print i(Vmcp) i(Vmldo) i(Vmdcd) -i(Vdd)
alter Ven dc=0
echo "BIAS start-up from a VDD ramp"
tran 0.1n 400n
meas tran icp_end avg i(Vm2) from=350n to=400n
meas tran t_up when i(Vm2)=4.5u rise=1
print v(x2.x)[length(time)-1] v(x2.su)[length(time)-1]
echo MIRQUAD_DECK_DONE
.endc
