* vhold: hold switch SW2. While hold = 1 it ties vf and vc to taps of resistive dividers from
*   vdd: hsel1 hsel0 = 00 or 11 -> VDD/2, 01 -> 0.31 VDD, 10 -> 0.68 VDD. While hold = 0 every
*   divider is cut at both ends: no divider current, only switch leakage on vf, vc and vdd.
* Ports: hold, hsel0, hsel1 (VDD-level codes), vf, vc (filter nodes), vdd, vss.
* Topology: vf and vc are each the tap node of their own divider, one divider per hold voltage,
*   with the switches at the rail ends of the two legs (vdd - PMOS - R_up - tap - R_dn - NMOS -
*   vss). At the rail the switches always have the full VDD of gate drive, whereas a switch at a
*   mid-rail tap would see only 0.2 to 0.33 V of Vgs at ss_hot. Each leg's ideal resistor is the
*   tap's share of the divider less the switch's nominal on-resistance, so the tap ratio is
*   exact at tt; each switch is a fixed share of its leg (26 % on vf, 10 % on vc), so the tap
*   moves only as P and N on-resistance part over corners (measured in vhold_tb).
* vc divider, 30 kohm: Thevenin 7.5 kohm at VDD/2; with C3 (1.62 pF at ss) tau is about 13 ns,
*   2 mV from 0.48 V in 75 ns. vc is alone on it during the search (cbtg open), so the count
*   sees vc settled. Leakage at ff_hot, 105 C (own op sweep): 0.33 nA a fin for one rvt device
*   at Vgs 0 and Vds 0.35 V; hence the clamped stacks below.
* vf divider, 1.2 kohm: Thevenin 300 ohm at VDD/2 (0.58 mA while held). vf carries C1 and, behind
*   R2, C2: C2 charges with R2 C2 = 171 ns (tt) to 226 ns (ss) whatever this source impedance, so
*   vf's residual at a given time is R_h / (R_h + R2) of C2's lag. Lower R_h costs switch fins
*   (leakage into vf when off) and current while held.
* Budget: 0.6 mA while held (search only); when released only leakage (clamped stack middles).
* Devices: 78 transistors, 12 ideal resistors.
* Measured (vhold_tb development deck; lf, the gate held open and 30 fF of regulator input on vc):
*   vc within 2 mV of its tap 45 to 58 ns after hold rises at tt, 60 to 78 ns at ss_hot, 33 to
*   43 ns at ff_hot and ff_cold (limit 150 ns). vf at 150 ns is 26 to 59 mV short at tt (C2
*   behind R2: not met, see the note on vf settling), within 2 mV after 0.72 to 0.91 us at tt
*   and 0.97 to 1.23 us at ss_hot; at 768 ns 1.6 to 3.8 mV short at tt, 3.9 to 9.2 mV at ss_hot. Taps reached, vs k VDD:
*   vc within 0.5 mV at tt, 1.9 mV at ss_hot, 1.4 mV at ff_hot and ff_cold; vf within 3.3, 8.5,
*   5.3 and 5.3 mV. Codes 00 and 11 give the same tap.
*   Supply while held 0.61 mA at tt. Released, vf = vc = 0.15 to 0.55 V: at most 0.24 nA on vc
*   and 2.4 nA on vf at ff_hot (0.63 nA and 6.2 nA at ss_hot, 0.55 V), 0.7 uA from vdd at ff_hot.
*   (ss_cold not run.)
.subckt vhold hold hsel0 hsel1 vf vc vdd vss
* ---- decode: m = 00/11 (VDD/2), l = 01 (0.31 VDD), h = 10 (0.68 VDD) -----------------------
ND1n h0b hsel0 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ !hsel0, minimum logic (static codes)
ND1p h0b hsel0 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ !hsel0
ND2n h1b hsel1 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ !hsel1
ND2p h1b hsel1 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ !hsel1
* n31 = NAND(h1b, hsel0) = !(code 01); n68 = NAND(hsel1, h0b) = !(code 10)
ND3a n31 h1b nd3 vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ NAND2 pull-down
ND3b nd3 hsel0 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ NAND2 pull-down
ND3c n31 h1b vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ NAND2 pull-up
ND3d n31 hsel0 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ NAND2 pull-up
ND4a n68 hsel1 nd4 vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ NAND2 pull-down
ND4b nd4 h0b vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ NAND2 pull-down
ND4c n68 hsel1 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ NAND2 pull-up
ND4d n68 h0b vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ NAND2 pull-up
ND5n d31 n31 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ code 01
ND5p d31 n31 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ code 01
ND6n d68 n68 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ code 10
ND6p d68 n68 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ code 10
* xlb = NAND(hold, d31); xhb = NAND(hold, d68); xmb = NAND3(hold, n31, n68)
NXl1 xlb hold nxl vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ NAND2 pull-down
NXl2 nxl d31 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ NAND2 pull-down
NXl3 xlb hold vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ NAND2 pull-up
NXl4 xlb d31 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ NAND2 pull-up
NXh1 xhb hold nxh vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ NAND2 pull-down
NXh2 nxh d68 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ NAND2 pull-down
NXh3 xhb hold vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ NAND2 pull-up
NXh4 xhb d68 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ NAND2 pull-up
NXm1 xmb hold nxm1 vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ NAND3 pull-down
NXm2 nxm1 n31 nxm2 vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ NAND3 pull-down
NXm3 nxm2 n68 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ NAND3 pull-down
NXm4 xmb hold vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ NAND3 pull-up
NXm5 xmb n31 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ NAND3 pull-up
NXm6 xmb n68 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ NAND3 pull-up
* drivers: en* (1 = on) for the NMOS switches, on* (0 = on) for the PMOS switches; up to about
* 350 fins of gate each (some 25 fF): 4-fin drivers switch them in a few hundred ps, ample for a
* hold that lasts hundreds of ns
NEm1n enm xmb vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: drives the switch gates of one hold voltage
NEm1p enm xmb vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: drives the switch gates of one hold voltage
NEm2n onm enm vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: drives the switch gates of one hold voltage
NEm2p onm enm vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: drives the switch gates of one hold voltage
NEl1n enl xlb vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: drives the switch gates of one hold voltage
NEl1p enl xlb vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: drives the switch gates of one hold voltage
NEl2n onl enl vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: drives the switch gates of one hold voltage
NEl2p onl enl vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: drives the switch gates of one hold voltage
NEh1n enh xhb vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: drives the switch gates of one hold voltage
NEh1p enh xhb vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: drives the switch gates of one hold voltage
NEh2n onh enh vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: drives the switch gates of one hold voltage
NEh2p onh enh vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: drives the switch gates of one hold voltage
* ---- switches: stacks of two rvt devices whose middle node is clamped while released ----------
* Released, the middle of each NMOS stack is pulled to vdd and the middle of each PMOS stack to
* vss, so the device next to vf or vc sits at Vgs = -V (NMOS) or Vsg = V - VDD (PMOS) instead of
* 0: its subthreshold leakage into the filter falls by exp(-V/(n vT)), about 60 times at 0.15 V
* and 105 C. (A plain stack of two leaked 4 nA out of vc at ff_hot; note vhold-released-leakage.)
* Each switch is a fixed share of its leg (vf 26 %, vc 10 %), so when P and N move together over
* corners the tap ratio holds; the ideal resistor is the leg less the switch's nominal Ron
* (own op sweep, rvt at Vgs 0.64 V: nmos 6.26 kohm a fin, pmos 8.78 kohm a fin).

* ---- vf dividers, 1.2 kohm each (Thevenin 300 ohm at VDD/2) -------------------------------
NFmp1 fmu1 onm vdd vdd pmos_rvt l=20n nfin=113 asej=1.037e-13 adej=1.037e-13 psej=6.17e-06 pdej=6.17e-06 $ vf VDD/2 upper switch: stack of two, 155 ohm = 26 % of the 600 leg
NFmp2 fmu onm fmu1 vdd pmos_rvt l=20n nfin=113 asej=1.037e-13 adej=1.037e-13 psej=6.17e-06 pdej=6.17e-06 $ second of the stack
NFmpc fmu1 onm vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ released: clamps the stack's middle to vss, minimum size
RFmu fmu vf {445*rscale} $ 600 = 0.50 x 1.2k, less the switch
RFmd vf fmd {443*rscale} $ 600 = 0.50 x 1.2k, less the switch
NFmn2 fmd enm fmd1 vss nmos_rvt l=20n nfin=80 asej=7.344e-14 adej=7.344e-14 psej=4.388e-06 pdej=4.388e-06 $ vf VDD/2 lower switch: stack of two, 157 ohm = 26 % of the leg
NFmn1 fmd1 enm vss vss nmos_rvt l=20n nfin=80 asej=7.344e-14 adej=7.344e-14 psej=4.388e-06 pdej=4.388e-06 $ second of the stack
NFmnc fmd1 enm vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ released: clamps the stack's middle to vdd, minimum size
NFlp1 flu1 onl vdd vdd pmos_rvt l=20n nfin=82 asej=7.528e-14 adej=7.528e-14 psej=4.496e-06 pdej=4.496e-06 $ vf 0.31 VDD upper switch: stack of two, 214 ohm = 26 % of the 828 leg
NFlp2 flu onl flu1 vdd pmos_rvt l=20n nfin=82 asej=7.528e-14 adej=7.528e-14 psej=4.496e-06 pdej=4.496e-06 $ second of the stack
NFlpc flu1 onl vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ released: clamps the stack's middle to vss, minimum size
RFlu flu vf {614*rscale} $ 828 = 0.69 x 1.2k, less the switch
RFld vf fld {276*rscale} $ 372 = 0.31 x 1.2k, less the switch
NFln2 fld enl fld1 vss nmos_rvt l=20n nfin=130 asej=1.193e-13 adej=1.193e-13 psej=7.088e-06 pdej=7.088e-06 $ vf 0.31 VDD lower switch: stack of two, 96 ohm = 26 % of the leg
NFln1 fld1 enl vss vss nmos_rvt l=20n nfin=130 asej=1.193e-13 adej=1.193e-13 psej=7.088e-06 pdej=7.088e-06 $ second of the stack
NFlnc fld1 enl vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ released: clamps the stack's middle to vdd, minimum size
NFhp1 fhu1 onh vdd vdd pmos_rvt l=20n nfin=176 asej=1.616e-13 adej=1.616e-13 psej=9.572e-06 pdej=9.572e-06 $ vf 0.68 VDD upper switch: stack of two, 100 ohm = 26 % of the 384 leg
NFhp2 fhu onh fhu1 vdd pmos_rvt l=20n nfin=176 asej=1.616e-13 adej=1.616e-13 psej=9.572e-06 pdej=9.572e-06 $ second of the stack
NFhpc fhu1 onh vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ released: clamps the stack's middle to vss, minimum size
RFhu fhu vf {284*rscale} $ 384 = 0.32 x 1.2k, less the switch
RFhd vf fhd {604*rscale} $ 816 = 0.68 x 1.2k, less the switch
NFhn2 fhd enh fhd1 vss nmos_rvt l=20n nfin=59 asej=5.416e-14 adej=5.416e-14 psej=3.254e-06 pdej=3.254e-06 $ vf 0.68 VDD lower switch: stack of two, 212 ohm = 26 % of the leg
NFhn1 fhd1 enh vss vss nmos_rvt l=20n nfin=59 asej=5.416e-14 adej=5.416e-14 psej=3.254e-06 pdej=3.254e-06 $ second of the stack
NFhnc fhd1 enh vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ released: clamps the stack's middle to vdd, minimum size
* ---- vc dividers, 30 kohm each (Thevenin 7.5 kohm at VDD/2) -----------------------------
NCmp1 cmu1 onm vdd vdd pmos_rvt l=20n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=7.16e-07 pdej=7.16e-07 $ vc VDD/2 upper switch: stack of two, 1463 ohm = 10 % of the 15k leg
NCmp2 cmu onm cmu1 vdd pmos_rvt l=20n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=7.16e-07 pdej=7.16e-07 $ second of the stack
NCmpc cmu1 onm vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ released: clamps the stack's middle to vss, minimum size
RCmu cmu vc {13.5k*rscale} $ 15k = 0.50 x 30k, less the switch
RCmd vc cmd {13.4k*rscale} $ 15k = 0.50 x 30k, less the switch
NCmn2 cmd enm cmd1 vss nmos_rvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07 $ vc VDD/2 lower switch: stack of two, 1566 ohm = 10 % of the leg
NCmn1 cmd1 enm vss vss nmos_rvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07 $ second of the stack
NCmnc cmd1 enm vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ released: clamps the stack's middle to vdd, minimum size
NClp1 clu1 onl vdd vdd pmos_rvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07 $ vc 0.31 VDD upper switch: stack of two, 2194 ohm = 10 % of the 20.7k leg
NClp2 clu onl clu1 vdd pmos_rvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07 $ second of the stack
NClpc clu1 onl vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ released: clamps the stack's middle to vss, minimum size
RClu clu vc {18.5k*rscale} $ 20.7k = 0.69 x 30k, less the switch
RCld vc cld {8.34k*rscale} $ 9.3k = 0.31 x 30k, less the switch
NCln2 cld enl cld1 vss nmos_rvt l=20n nfin=13 asej=1.193e-14 adej=1.193e-14 psej=7.7e-07 pdej=7.7e-07 $ vc 0.31 VDD lower switch: stack of two, 964 ohm = 10 % of the leg
NCln1 cld1 enl vss vss nmos_rvt l=20n nfin=13 asej=1.193e-14 adej=1.193e-14 psej=7.7e-07 pdej=7.7e-07 $ second of the stack
NClnc cld1 enl vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ released: clamps the stack's middle to vdd, minimum size
NChp1 chu1 onh vdd vdd pmos_rvt l=20n nfin=18 asej=1.652e-14 adej=1.652e-14 psej=1.04e-06 pdej=1.04e-06 $ vc 0.68 VDD upper switch: stack of two, 975 ohm = 10 % of the 9.6k leg
NChp2 chu onh chu1 vdd pmos_rvt l=20n nfin=18 asej=1.652e-14 adej=1.652e-14 psej=1.04e-06 pdej=1.04e-06 $ second of the stack
NChpc chu1 onh vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ released: clamps the stack's middle to vss, minimum size
RChu chu vc {8.62k*rscale} $ 9.6k = 0.32 x 30k, less the switch
RChd vc chd {18.3k*rscale} $ 20.4k = 0.68 x 30k, less the switch
NChn2 chd enh chd1 vss nmos_rvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ vc 0.68 VDD lower switch: stack of two, 2088 ohm = 10 % of the leg
NChn1 chd1 enh vss vss nmos_rvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ second of the stack
NChnc chd1 enh vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ released: clamps the stack's middle to vdd, minimum size
* ---- wire loads ------------------------------------------------------------------------------
Cw_h0b h0b vss {cw*cscale}
Cw_h1b h1b vss {cw*cscale}
Cw_nd3 nd3 vss {cw*cscale}
Cw_nd4 nd4 vss {cw*cscale}
Cw_n31 n31 vss {cw*cscale}
Cw_n68 n68 vss {cw*cscale}
Cw_d31 d31 vss {cw*cscale}
Cw_d68 d68 vss {cw*cscale}
Cw_nxl nxl vss {cw*cscale}
Cw_nxh nxh vss {cw*cscale}
Cw_nxm1 nxm1 vss {cw*cscale}
Cw_nxm2 nxm2 vss {cw*cscale}
Cw_xlb xlb vss {cw*cscale}
Cw_xhb xhb vss {cw*cscale}
Cw_xmb xmb vss {cw*cscale}
Cw_enm enm vss {cw*cscale}
Cw_enl enl vss {cw*cscale}
Cw_enh enh vss {cw*cscale}
Cw_onm onm vss {cw*cscale}
Cw_onl onl vss {cw*cscale}
Cw_onh onh vss {cw*cscale}
Cw_fmu fmu vss {cw*cscale}
Cw_fmu1 fmu1 vss {cw*cscale}
Cw_fmd fmd vss {cw*cscale}
Cw_fmd1 fmd1 vss {cw*cscale}
Cw_flu flu vss {cw*cscale}
Cw_flu1 flu1 vss {cw*cscale}
Cw_fld fld vss {cw*cscale}
Cw_fld1 fld1 vss {cw*cscale}
Cw_fhu fhu vss {cw*cscale}
Cw_fhu1 fhu1 vss {cw*cscale}
Cw_fhd fhd vss {cw*cscale}
Cw_fhd1 fhd1 vss {cw*cscale}
Cw_cmu cmu vss {cw*cscale}
Cw_cmu1 cmu1 vss {cw*cscale}
Cw_cmd cmd vss {cw*cscale}
Cw_cmd1 cmd1 vss {cw*cscale}
Cw_clu clu vss {cw*cscale}
Cw_clu1 clu1 vss {cw*cscale}
Cw_cld cld vss {cw*cscale}
Cw_cld1 cld1 vss {cw*cscale}
Cw_chu chu vss {cw*cscale}
Cw_chu1 chu1 vss {cw*cscale}
Cw_chd chd vss {cw*cscale}
Cw_chd1 chd1 vss {cw*cscale}
.ends vhold
