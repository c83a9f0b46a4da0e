* phbuf: phase buffer, ring tap pair (0 to vreg) to a full-rail clock at VDD.
.subckt phbuf inp inn out vdd vss
Nt  t vss vdd vdd pmos_slvt l=20n nfin=2 $ tail: gate at 0, about 60 uA at tt (gmid table, 2 fins at |Vgs| 0.7)
N1  d1 inp t vdd pmos_slvt l=20n nfin=2 $ input pair: PMOS takes the low common mode vreg/2
N2  o inn t vdd pmos_slvt l=20n nfin=2 $ input pair, matched to N1
N3  d1 d1 vss vss nmos_slvt l=20n nfin=2 $ mirror diode: 30 uA at Vgs near 0.4 V (gmid table)
N4  o d1 vss vss nmos_slvt l=20n nfin=2 $ mirror output, 1:1
N5  o2 o vss vss nmos_slvt l=20n nfin=1 $ first inverter: small, keeps node o light
N6  o2 o vdd vdd pmos_slvt l=20n nfin=1 $ first inverter pull-up
N7  out o2 vss vss nmos_slvt l=20n nfin=3 $ output inverter: 6 fF load in about 10 ps at VDD
N8  out o2 vdd vdd pmos_slvt l=20n nfin=3 $ output pull-up, as the pull-down
Cw_t t vss {cw*cscale}
Cw_d1 d1 vss {cw*cscale}
Cw_o o vss {cw*cscale}
Cw_o2 o2 vss {cw*cscale}
.ends phbuf
