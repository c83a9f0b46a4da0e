* pfd: tri-state phase-frequency detector, static CMOS.
* Ports: ref (reference, through a kit inverter), div (div_clk), rst (VDD level, active high:
*   holds both flip-flops clear, up = dn = 0), up upb dn dnb (complementary pairs for the charge
*   pump's switch pairs; each loaded by about 1 fF plus the gate of 2 to 4 slvt fins), vdd, vss.
* Flip-flop (D tied high, rising edge, asynchronous clear r), per side, clock c:
*   master  m  = AOI21(c, mb; r)   m = 1 while c = 0, holds while c = 1, 0 on r
*   set     sb = NAND2(c, m)       low at the rising edge of c when m = 1
*   slave   q  = AOI21(sb, qb; r)  q set by sb = 0, held by qb, cleared by r
*   All nodes are static (no dynamic storage), so the 4 ns reference period at ff_hot is no
*   concern.
* Reset: r = (qu & qd, delayed) | rst. NAND2 of qu and qd, a chain of four rvt inverters (the delay),
*   and NAND2 with rstb. From the AND's output (ab falling) to both flip-flops clear is the reset
*   delay (30 to 60 ps target). With it, up and dn are both on for at least the reset delay plus
*   the AND's own delay at every phase error, so there is no dead zone.
* Outputs: up = q through two inverters; upb = q through an always-on transmission gate (one
*   inverter's worth of delay) and one inverter, so the up/upb crossing sits near mid-rail and
*   both sides are built alike (dn/dnb match up/upb).
* Budget: PFD, CP, gate, hold and bias together 0.2 mW at 3 GHz, tt (architecture power budget).
* Flavours: lvt (static logic; leakage is no concern, lvt is 17 % faster than rvt at 0.70 V by the
*   delay table, FO4 9.7 ps against 11.6 ps), except the rvt delay chain, whose slowness is its job.
* Devices: 74. Measured, development deck pfd_tb (ref and div at 250 MHz through kit inverters,
*   widths at mid-rail in the second reference cycle; corners tt / ff_hot / ss_cold):
*   div lagging 50 ps:  up 102.2 / 93.2 / 118.1 ps, dn 51.9 / 42.9 / 67.8 ps
*   div leading 50 ps:  up 51.1 / 42.5 / 66.7 ps,  dn 101.1 / 92.5 / 116.7 ps
*   in phase:           up 53.4 / 44.9 / 69.2 ps,  dn 53.2 / 44.8 / 69.1 ps (no dead zone)
*   reset delay, AND output (ab falling) to both flip-flops clear (qu falling): 42.8 / 35.3 /
*     56.2 ps (to the reset node r rising: 35.3 / 28.5 / 47.0 ps)
*   crossing skew, upb falling after up rising at mid-rail: 1.5 to 1.7 / 1.1 to 1.2 / 2.3 to
*     2.5 ps; dn/dnb within 0.2 ps of up/upb
*   rst = 1: up, dn below 50 uV and upb, dnb at VDD with both clocks running (all three)
*   supply 3.0 uA at tt with ref and div at 250 MHz (2.1 uW, kit input inverters included)
.subckt pfd ref div rst up upb dn dnb vdd vss
* --- UP flip-flop, clock ref ----------------------------------------------------------------
Nu1  mu   r    tu1 vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ master AOI21 pull-up: r in series with (c | mb), 2 fins each
Nu2  tu1  ref  vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ c pull-up
Nu3  tu1  mub  vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ mb pull-up (holds m while c = 1)
Nu4  mu   ref  tu4 vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ c & mb pull-down, stack of two, 1 fin (light node)
Nu5  tu4  mub  vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ mb of the same stack
Nu6  mu   r    vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ clear pull-down, 2 fins: part of the reset delay
Nu7  mub  mu   vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ master feedback inverter, minimum
Nu8  mub  mu   vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as above
Nu9  sbu  ref  vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ set NAND2 pull-ups, 1 fin each
Nu10 sbu  mu   vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as above
Nu11 sbu  ref  tu11 vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ set NAND2 pull-down, stack of two, 2 fins: the ref edge to q path
Nu12 tu11 mu   vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ as above
Nu13 qu   r    tu13 vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ slave AOI21 pull-up: r in series with (sb | qb), 2 fins each
Nu14 tu13 sbu  vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ set pull-up (the edge path)
Nu15 tu13 qbu  vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ hold pull-up
Nu16 qu   sbu  tu16 vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ sb & qb pull-down (holds q low), 1 fin
Nu17 tu16 qbu  vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as above
Nu18 qu   r    vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ clear pull-down, 2 fins
Nu19 qbu  qu   vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ slave feedback inverter, minimum
Nu20 qbu  qu   vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as above
Nu21 ua   qu   vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ up path, first inverter, 2+2 fins: with 1+1 upb fell 2 ps before up rose
Nu22 ua   qu   vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ as above
Nu23 up   ua   vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ up driver, 2+2 fins for about 1.5 fF of switch gate and wire
Nu24 up   ua   vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ as above
Nu25 ub   vdd  qu  vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ always-on transmission gate: stands in for the first inverter of the up path
Nu26 ub   vss  qu  vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as above
Nu27 upb  ub   vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ upb driver, as the up driver
Nu28 upb  ub   vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ as above
* --- DN flip-flop, clock div: the same devices ---------------------------------------------
Nd1  md   r    td1 vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ as Nu1
Nd2  td1  div  vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ as Nu2
Nd3  td1  mdb  vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ as Nu3
Nd4  md   div  td4 vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as Nu4
Nd5  td4  mdb  vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as Nu5
Nd6  md   r    vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ as Nu6
Nd7  mdb  md   vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as Nu7
Nd8  mdb  md   vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as Nu8
Nd9  sbd  div  vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as Nu9
Nd10 sbd  md   vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as Nu10
Nd11 sbd  div  td11 vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ as Nu11
Nd12 td11 md   vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ as Nu12
Nd13 qd   r    td13 vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ as Nu13
Nd14 td13 sbd  vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ as Nu14
Nd15 td13 qbd  vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ as Nu15
Nd16 qd   sbd  td16 vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as Nu16
Nd17 td16 qbd  vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as Nu17
Nd18 qd   r    vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ as Nu18
Nd19 qbd  qd   vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as Nu19
Nd20 qbd  qd   vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as Nu20
Nd21 da   qd   vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ as Nu21
Nd22 da   qd   vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ as Nu22
Nd23 dn   da   vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ as Nu23
Nd24 dn   da   vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ as Nu24
Nd25 db   vdd  qd  vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as Nu25
Nd26 db   vss  qd  vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as Nu26
Nd27 dnb  db   vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ as Nu27
Nd28 dnb  db   vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ as Nu28
* --- reset: r = (qu & qd) delayed | rst ------------------------------------------------------
Nr1  ab   qu   vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ AND's NAND2 pull-ups, minimum
Nr2  ab   qd   vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as above
Nr3  ab   qu   tr3 vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ NAND2 pull-down stack, 1 fin: slow fall is part of the delay
Nr4  tr3  qd   vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as above
Nr5  d1   ab   vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ delay chain, four minimum rvt inverters: rvt (about 20 % slower than lvt) puts the reset delay mid-window; four lvt gave 30.6 ps at ff_hot, six lvt 46 ps at tt (about 59 at ss_cold)
Nr6  d1   ab   vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as above
Nr7  d2   d1   vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as above
Nr8  d2   d1   vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as above
Nr9  d3   d2   vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as above
Nr10 d3   d2   vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as above
Nr11 d4   d3   vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as above
Nr12 d4   d3   vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as above
Nr13 rstb rst  vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ rst inverter, static, minimum
Nr14 rstb rst  vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ as above
Nr15 r    d4   vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ reset NAND2 pull-ups: r drives 8 gates, 2 fins
Nr16 r    rstb vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ as above
Nr17 r    d4   tr17 vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ reset NAND2 pull-down stack, 2 fins
Nr18 tr17 rstb vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ as above
* --- wire loads of the local nets ------------------------------------------------------------
Cw_mu   mu   vss {cw*cscale}
Cw_mub  mub  vss {cw*cscale}
Cw_tu1  tu1  vss {cw*cscale}
Cw_tu4  tu4  vss {cw*cscale}
Cw_sbu  sbu  vss {cw*cscale}
Cw_tu11 tu11 vss {cw*cscale}
Cw_qu   qu   vss {cw*cscale}
Cw_qbu  qbu  vss {cw*cscale}
Cw_tu13 tu13 vss {cw*cscale}
Cw_tu16 tu16 vss {cw*cscale}
Cw_ua   ua   vss {cw*cscale}
Cw_ub   ub   vss {cw*cscale}
Cw_md   md   vss {cw*cscale}
Cw_mdb  mdb  vss {cw*cscale}
Cw_td1  td1  vss {cw*cscale}
Cw_td4  td4  vss {cw*cscale}
Cw_sbd  sbd  vss {cw*cscale}
Cw_td11 td11 vss {cw*cscale}
Cw_qd   qd   vss {cw*cscale}
Cw_qbd  qbd  vss {cw*cscale}
Cw_td13 td13 vss {cw*cscale}
Cw_td16 td16 vss {cw*cscale}
Cw_da   da   vss {cw*cscale}
Cw_db   db   vss {cw*cscale}
Cw_ab   ab   vss {cw*cscale}
Cw_tr3  tr3  vss {cw*cscale}
Cw_d1   d1   vss {cw*cscale}
Cw_d2   d2   vss {cw*cscale}
Cw_d3   d3   vss {cw*cscale}
Cw_d4   d4   vss {cw*cscale}
Cw_rstb rstb vss {cw*cscale}
Cw_r    r    vss {cw*cscale}
Cw_tr17 tr17 vss {cw*cscale}
.ends pfd
