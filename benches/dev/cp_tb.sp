cp_tb: charge pump UP/DN currents and mismatch against out, charge per 100 ps pulse, leakage with en low
.include kitcells.sp
Vdd vdd 0 {vdd}
* static levels through kit inverters
Vlo zsrc 0 0
Xhi 0 vdd zsrc hi INVx1_ASAP7_75t_R
Xlo 0 vdd hi lo INVx1_ASAP7_75t_R
* en: en = INV(ensrc)
Vens ensrc 0 0
Xen 0 vdd ensrc en INVx1_ASAP7_75t_R
* up/dn stimulus: a DC level (for the sweeps) in series with a 100 ps pulse (for the charge test)
Vupdc sup1 0 0
Vuppl sup sup1 pulse(0 {vdd} 2n 15p 15p 100p 100n)
Bsupb supb 0 v = {vdd} - v(sup)
Vdndc sdn1 0 0
Vdnpl sdn sdn1 pulse(0 {vdd} 6n 15p 15p 100p 100n)
Bsdnb sdnb 0 v = {vdd} - v(sdn)
* out of every pump is held by Vsw through its own 0 V meter (i(Vm) > 0: current INTO out = UP)
Vsw vsw 0 0.35
* code 4 (0100)
Xu4 0 vdd supb up4 INVx2_ASAP7_75t_R
Xub4 0 vdd sup upb4 INVx2_ASAP7_75t_R
Xd4 0 vdd sdnb dn4 INVx2_ASAP7_75t_R
Xdb4 0 vdd sdn dnb4 INVx2_ASAP7_75t_R
Ir4 0 ir4 5u
Xcp4 up4 upb4 dn4 dnb4 en lo lo hi lo ir4 o4 vdd 0 cp
Vm4 o4 vsw 0
* code 8 (1000)
Xu8 0 vdd supb up8 INVx2_ASAP7_75t_R
Xub8 0 vdd sup upb8 INVx2_ASAP7_75t_R
Xd8 0 vdd sdnb dn8 INVx2_ASAP7_75t_R
Xdb8 0 vdd sdn dnb8 INVx2_ASAP7_75t_R
Ir8 0 ir8 5u
Xcp8 up8 upb8 dn8 dnb8 en lo lo lo hi ir8 o8 vdd 0 cp
Vm8 o8 vsw 0
* code 15 (1111)
Xu15 0 vdd supb up15 INVx4_ASAP7_75t_R
Xub15 0 vdd sup upb15 INVx4_ASAP7_75t_R
Xd15 0 vdd sdnb dn15 INVx4_ASAP7_75t_R
Xdb15 0 vdd sdn dnb15 INVx4_ASAP7_75t_R
Ir15 0 ir15 5u
Xcp15 up15 upb15 dn15 dnb15 en hi hi hi hi ir15 o15 vdd 0 cp
Vm15 o15 vsw 0
.control
set width=200
op
let vv = v(vdd)
set vvs = "$&vv"
echo "CP DC: up = 1, dn = 0"
alter Vupdc dc=$vvs
dc Vsw 0.20 0.50 0.05
let iu4 = i(Vm4)
let iu8 = i(Vm8)
let iu15 = i(Vm15)
let isup = -i(Vdd)
echo "CP DC: up = 0, dn = 1"
alter Vupdc dc=0
alter Vdndc dc=$vvs
dc Vsw 0.20 0.50 0.05
let id4 = -i(Vm4)
let id8 = -i(Vm8)
let id15 = -i(Vm15)
let mm4 = 100*(dc1.iu4 - id4)/(0.5*(dc1.iu4 + id4))
let mm8 = 100*(dc1.iu8 - id8)/(0.5*(dc1.iu8 + id8))
let mm15 = 100*(dc1.iu15 - id15)/(0.5*(dc1.iu15 + id15))
let iu4 = dc1.iu4
let iu8 = dc1.iu8
let iu15 = dc1.iu15
echo "CP TABLE code 4: out I_up I_dn mismatch%"
print iu4 id4 mm4
echo "CP TABLE code 8: out I_up I_dn mismatch%"
print iu8 id8 mm8
echo "CP TABLE code 15: out I_up I_dn mismatch%"
print iu15 id15 mm15
echo "CP DC: idle (up = dn = 0): dump - out in mV, supply current"
alter Vdndc dc=0
dc Vsw 0.20 0.50 0.05
let e4 = 1000*(v(xcp4.dump) - v(vsw))
let e8 = 1000*(v(xcp8.dump) - v(vsw))
let e15 = 1000*(v(xcp15.dump) - v(vsw))
let ileak_idle15 = i(Vm15)
let isup_all = -i(Vdd)
print e4 e8 e15 ileak_idle15 isup_all
echo "CP rep - out (mV), code 15"
let r15 = 1000*(v(xcp15.rep) - v(vsw))
print r15 v(xcp15.pbias)
echo "CP CHARGE: 100 ps up pulse at 2 ns, 100 ps dn pulse at 6 ns, out at 0.35 V"
tran 2p 10n
meas tran qu4 integ i(Vm4) from=1.5n to=5.5n
meas tran qd4 integ i(Vm4) from=5.5n to=9.5n
meas tran qu8 integ i(Vm8) from=1.5n to=5.5n
meas tran qd8 integ i(Vm8) from=5.5n to=9.5n
meas tran qu15 integ i(Vm15) from=1.5n to=5.5n
meas tran qd15 integ i(Vm15) from=5.5n to=9.5n
meas tran dmax15 max v(xcp15.dump) from=1.5n to=9.5n
meas tran dmin15 min v(xcp15.dump) from=1.5n to=9.5n
let qmm4 = 100*(qu4 + qd4)/(0.5*(qu4 - qd4))
let qmm8 = 100*(qu8 + qd8)/(0.5*(qu8 - qd8))
let qmm15 = 100*(qu15 + qd15)/(0.5*(qu15 - qd15))
echo "CP CHARGE mismatch (Qup - Qdn)/mean in % for codes 4 8 15"
print qmm4 qmm8 qmm15
echo "CP LEAKAGE en = 0, code 15, i(out) in nA for up/dn = 00 10 01 11"
alter Vens dc=$vvs
dc Vsw 0.20 0.50 0.15
let l00 = 1e9*i(Vm15)
alter Vupdc dc=$vvs
dc Vsw 0.20 0.50 0.15
let l10 = 1e9*i(Vm15)
alter Vdndc dc=$vvs
dc Vsw 0.20 0.50 0.15
let l11 = 1e9*i(Vm15)
alter Vupdc dc=0
dc Vsw 0.20 0.50 0.15
let l01 = 1e9*i(Vm15)
let l00 = dc4.l00
let l10 = dc5.l10
let l11 = dc6.l11
print l00 l10 l01 l11
alter Vdndc dc=0
alter Vens dc=0
echo MIRQUAD_DECK_DONE
.endc
