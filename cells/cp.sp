* cp: current-steering charge pump with a 4-bit current DAC and a replica matching loop.
* Each leg k (2^k units of 5 uA) has a stacked PMOS UP source steered by up/upb between out and
* dump, and a stacked NMOS DN source steered by dn/dnb between out and dump. Code bits and en
* switch the source gates (to the bias or to the rail), so nothing is added in series with the
* 0.165 V of headroom. A replica unit (P source, on switch, on switch, N source) has its middle node
* rep held at out by amplifier A2, which trims the PMOS gate bias pbias: UP then equals DN at the
* out voltage and supply of the moment. Amplifier A1 (NMOS-input current-mirror OTA, B = 8) holds
* dump at out; Cd carries the dump current during a pulse. NMOS inputs in weak inversion keep
* both amplifiers working down to out = 0.20 V.
* Ports: up upb dn dnb (PFD, full rail, complementary), en (high = on; low: sources off, out
*        high-impedance), icp0..icp3 (binary code, Icp = code x 5 uA), iref (5 uA INTO the port,
*        terminated on a diode NMOS here), out (loop filter), vdd vss.
* Budget: part of PFD/CP/gate/hold/bias 0.2 mW; here Icp + ~22 uA from vdd.
* Measured (benches/dev/cp_tb.sp), codes 4/8/15, out 0.20..0.50 V: UP/DN mismatch tt -1.2..+0.7 %,
*   ff_hot -1.0..+3.0 %, ss_hot -5.5..+2.8 % (fails at out 0.50 V); idle dump - out -8..+1 mV (tt, ff_hot);
*   100 ps pulse charge mismatch tt -1.3 % (code 4); en low leakage 1..3 nA tt, 57..99 nA ff_hot (fails).
*   Supply overhead beyond Icp ~70 uA a pump at tt (over the intended ~40 uA; open).
.subckt cp up upb dn dnb en icp0 icp1 icp2 icp3 iref out vdd vss
* ---------------- reference: 5 uA in iref on a unit copy of the DN source stack
Nr1 iref iref r1 vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ diode, same stack as a DN unit: 0.6 uA/fin, gm/ID ~18 (gmid table)
Nr2 r1 iref vss vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ stack bottom (40 nm channel for output resistance)
* ---------------- enable and code logic (static, rvt for leakage)
Nie1 enb en vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ en inverter
Nie2 enb en vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ en inverter
Nnb1 nbe en iref vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ passes nbias to the replica, I0 and the tails when on
Nnb2 nbe enb vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ grounds them when off
Npoff pbias en vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ en low: pbias to vdd, UP sources and replica off
* bit k: bk = icpk & en (NAND + INV), then gate switches for the leg's N and P source gates
Ng0a bk0n icp0 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ NAND pull-up
Ng0b bk0n en vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ NAND pull-up
Ng0c bk0n icp0 g0x vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ NAND pull-down
Ng0d g0x en vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ NAND pull-down
Ng0e bk0 bk0n vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ INV
Ng0f bk0 bk0n vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ INV
Ng1a bk1n icp1 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ NAND pull-up
Ng1b bk1n en vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ NAND pull-up
Ng1c bk1n icp1 g1x vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ NAND pull-down
Ng1d g1x en vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ NAND pull-down
Ng1e bk1 bk1n vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ INV
Ng1f bk1 bk1n vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ INV
Ng2a bk2n icp2 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ NAND pull-up
Ng2b bk2n en vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ NAND pull-up
Ng2c bk2n icp2 g2x vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ NAND pull-down
Ng2d g2x en vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ NAND pull-down
Ng2e bk2 bk2n vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ INV
Ng2f bk2 bk2n vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ INV
Ng3a bk3n icp3 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ NAND pull-up
Ng3b bk3n en vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ NAND pull-up
Ng3c bk3n icp3 g3x vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ NAND pull-down
Ng3d g3x en vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ NAND pull-down
Ng3e bk3 bk3n vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ INV
Ng3f bk3 bk3n vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ INV
* switch drivers: each switch gate comes through one gate that also takes en, so en low opens all
* four switches (out leaks < 50 nA at ff_hot) and the four paths see the same one-gate delay.
* Load: 45 P fins a line (UP), 30 N fins a line (DN); gates slvt for a ~10 ps edge at 0.665 V (delay table).
Nxa1 uo up vdd vdd pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ uo = NAND(up,en): UP out-switch gate
Nxa2 uo en vdd vdd pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ NAND pull-up
Nxa3 uo up xa vss nmos_slvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ NAND pull-down, stack of 2 sized 1.5x
Nxa4 xa en vss vss nmos_slvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ NAND pull-down
Nxb1 ud upb vdd vdd pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ ud = NAND(upb,en): UP dump-switch gate
Nxb2 ud en vdd vdd pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ NAND pull-up
Nxb3 ud upb xb vss nmos_slvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ NAND pull-down
Nxb4 xb en vss vss nmos_slvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ NAND pull-down
Nxc1 xc enb vdd vdd pmos_slvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ do = NOR(dnb,enb): DN out-switch gate; pull-up stack
Nxc2 do dnb xc vdd pmos_slvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ NOR pull-up
Nxc3 do dnb vss vss nmos_slvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ NOR pull-down
Nxc4 do enb vss vss nmos_slvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ NOR pull-down
Nxd1 xd enb vdd vdd pmos_slvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ dd = NOR(dn,enb): DN dump-switch gate; pull-up stack
Nxd2 dd dn xd vdd pmos_slvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ NOR pull-up
Nxd3 dd dn vss vss nmos_slvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ NOR pull-down
Nxd4 dd enb vss vss nmos_slvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ NOR pull-down
* leg gate switches: N gate = nbias or vss; P gate = pbias (transmission gate) or vdd
Nsn0a gn0 bk0 iref vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ pass nbias (DC only, no current)
Nsn0b gn0 bk0n vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ off: gate to vss
Nsp0a gp0 bk0 pbias vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ pass pbias, N half
Nsp0b gp0 bk0n pbias vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ pass pbias, P half
Nsp0c gp0 bk0 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ off: gate to vdd
Nsn1a gn1 bk1 iref vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ pass nbias
Nsn1b gn1 bk1n vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ off: gate to vss
Nsp1a gp1 bk1 pbias vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ pass pbias, N half
Nsp1b gp1 bk1n pbias vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ pass pbias, P half
Nsp1c gp1 bk1 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ off: gate to vdd
Nsn2a gn2 bk2 iref vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ pass nbias
Nsn2b gn2 bk2n vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ off: gate to vss
Nsp2a gp2 bk2 pbias vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ pass pbias, N half
Nsp2b gp2 bk2n pbias vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ pass pbias, P half
Nsp2c gp2 bk2 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ off: gate to vdd
Nsn3a gn3 bk3 iref vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ pass nbias
Nsn3b gn3 bk3n vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ off: gate to vss
Nsp3a gp3 bk3 pbias vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ pass pbias, N half
Nsp3b gp3 bk3n pbias vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ pass pbias, P half
Nsp3c gp3 bk3 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ off: gate to vdd
Cgn0 gn0 vss {20f*cscale}                       $ holds the leg gate against switch kick-back
Cgn1 gn1 vss {20f*cscale}                       $ holds the leg gate against switch kick-back
Cgn2 gn2 vss {40f*cscale}                       $ holds the leg gate against switch kick-back
Cgn3 gn3 vss {80f*cscale}                       $ holds the leg gate against switch kick-back
Cgp0 gp0 vdd {20f*cscale}                       $ holds the leg gate against switch kick-back
Cgp1 gp1 vdd {20f*cscale}                       $ holds the leg gate against switch kick-back
Cgp2 gp2 vdd {40f*cscale}                       $ holds the leg gate against switch kick-back
Cgp3 gp3 vdd {80f*cscale}                       $ holds the leg gate against switch kick-back
* ---------------- DAC legs. Unit (5 uA): N stack 2 x 4 fins, N switch 2 fins; P stack 2 x 6 fins, P switch 3 fins
* N unit: 0.6 uA/fin in a 40 nm stack, Vds(sat) ~0.1 V, fits the 0.18 V left at out = 0.20 V.
* Switches are lvt: 1/6 of the slvt off-leakage at ff_hot (gmid table at Vgs 0.05 V) for 1.25x the Ron.
* N switch: Vgs ~0.5 V, ~4 kohm a unit, 20 mV at 5 uA (gmid table, triode at Vds 0.1).
* P unit: stack 2 x 6 fins, 0.4 uA/fin; below saturation at out = 0.50 V, VDD 0.665 V: the replica loop sets it.
* P switch: 3 fins, ~4 kohm a unit, 20 mV at 5 uA.
* leg 0 (1 unit)
Nn0a n0m gn0 vss vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ DN source, stack bottom
Nn0b n0 gn0 n0m vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ DN source, stack top
Nn0o out do n0 vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ DN switch to out
Nn0d dump dd n0 vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ DN switch to dump
Np0a p0m gp0 vdd vdd pmos_slvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ UP source, stack top
Np0b p0 gp0 p0m vdd pmos_slvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ UP source, stack bottom
Np0o out uo p0 vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ UP switch to out
Np0d dump ud p0 vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ UP switch to dump
* leg 1 (2 units)
Nn1a n1m gn1 vss vss nmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07 $ DN source, stack bottom
Nn1b n1 gn1 n1m vss nmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07 $ DN source, stack top
Nn1o out do n1 vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ DN switch to out
Nn1d dump dd n1 vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ DN switch to dump
Np1a p1m gp1 vdd vdd pmos_slvt l=20n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=7.16e-07 pdej=7.16e-07 $ UP source, stack top
Np1b p1 gp1 p1m vdd pmos_slvt l=20n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=7.16e-07 pdej=7.16e-07 $ UP source, stack bottom
Np1o out uo p1 vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ UP switch to out
Np1d dump ud p1 vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ UP switch to dump
* leg 2 (4 units)
Nn2a n2m gn2 vss vss nmos_slvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07 $ DN source, stack bottom
Nn2b n2 gn2 n2m vss nmos_slvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07 $ DN source, stack top
Nn2o out do n2 vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07 $ DN switch to out
Nn2d dump dd n2 vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07 $ DN switch to dump
Np2a p2m gp2 vdd vdd pmos_slvt l=20n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=1.364e-06 pdej=1.364e-06 $ UP source, stack top
Np2b p2 gp2 p2m vdd pmos_slvt l=20n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=1.364e-06 pdej=1.364e-06 $ UP source, stack bottom
Np2o out uo p2 vdd pmos_lvt l=20n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=7.16e-07 pdej=7.16e-07 $ UP switch to out
Np2d dump ud p2 vdd pmos_lvt l=20n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=7.16e-07 pdej=7.16e-07 $ UP switch to dump
* leg 3 (8 units)
Nn3a n3m gn3 vss vss nmos_slvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06 $ DN source, stack bottom
Nn3b n3 gn3 n3m vss nmos_slvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06 $ DN source, stack top
Nn3o out do n3 vss nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07 $ DN switch to out
Nn3d dump dd n3 vss nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07 $ DN switch to dump
Np3a p3m gp3 vdd vdd pmos_slvt l=20n nfin=48 asej=4.406e-14 adej=4.406e-14 psej=2.66e-06 pdej=2.66e-06 $ UP source, stack top
Np3b p3 gp3 p3m vdd pmos_slvt l=20n nfin=48 asej=4.406e-14 adej=4.406e-14 psej=2.66e-06 pdej=2.66e-06 $ UP source, stack bottom
Np3o out uo p3 vdd pmos_lvt l=20n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=1.364e-06 pdej=1.364e-06 $ UP switch to out
Np3d dump ud p3 vdd pmos_lvt l=20n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=1.364e-06 pdej=1.364e-06 $ UP switch to dump
* ---------------- replica unit: P source, on P switch, rep, on N switch, N source
Nqpa qpm pbias vdd vdd pmos_slvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ unit P source copy
Nqpb qp pbias qpm vdd pmos_slvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ unit P source copy
Nqps rep vss qp vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ copy of the on UP switch
Nqns rep vdd qn vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ copy of the on DN switch
Nqna qn nbe qnm vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ unit N source copy
Nqnb qnm nbe vss vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ unit N source copy
Crep rep vss {0.5p*cscale}                       $ dominant pole of the replica loop: UGF ~ gm_P/(2 pi Crep) x 0.8 ~ 20 MHz
* ---------------- A2: rep > out steers tail current into the pbias node (weaker P); NMOS inputs in
* weak inversion so the pair works down to out = 0.20 V; a PMOS mirror folds the current up to pbias.
Nm1 m1d rep a2t vss nmos_slvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06 $ input, 0.15 uA/fin: Vgs ~0.13 V at ss_cold leaves a2t ~0.07 V at out = 0.2 V
Nm2 m2d out a2t vss nmos_slvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06 $ input, matched to Nm1
Nm3 a2t nbe vss vss nmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07 $ tail ~10 uA (single device ~2x a stack per fin): gm for a small offset
Nm4 m1d m1d vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ fold diode
Nm5 pbias m1d vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ fold mirror: injects 0..10 uA into pbias
Nm6 m2d m2d vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ matching diode so both inputs see the same Vds
Ni0a pbias nbe i0m vss nmos_slvt l=20n nfin=10 asej=9.18e-15 adej=9.18e-15 psej=6.08e-07 pdej=6.08e-07 $ I0 = 12.5 uA (2.5 units) out of pbias
Ni0b i0m nbe vss vss nmos_slvt l=20n nfin=10 asej=9.18e-15 adej=9.18e-15 psej=6.08e-07 pdej=6.08e-07 $ stack
Nmda pdm pbias vdd vdd pmos_slvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ pbias diode, unit P stack: I0 - injection = 2.5..12.5 uA, centre 7.5
Nmdb pbias pbias pdm vdd pmos_slvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ diode, stack bottom
Cpb pbias vdd {0.2p*cscale}                      $ pbias to vdd: second pole ~ gm_d/(2 pi Cpb) ~ 70 MHz, PSR
* ---------------- A1: current-mirror OTA, dump follows out; output +-10 uA (B = 8); stacked mirrors
* (40 nm) keep the output pair's Vds error, the systematic offset, to a few mV over 0.2..0.5 V.
Na1 d1 dump a1t vss nmos_slvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06 $ input on dump (feedback), 0.04 uA/fin, deep weak inversion
Na2 d2 out a1t vss nmos_slvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06 $ input on out
Na3 a1t nbe vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ tail ~2.5 uA
Na4a d1m d1 vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ load diode, Na1 side, stack top
Na4b d1 d1 d1m vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ load diode, stack bottom
Na5a d2m d2 vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ load diode, Na2 side
Na5b d2 d2 d2m vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ load diode, stack bottom
Na6a d6m d2 vdd vdd pmos_slvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07 $ output source, 8x Na5
Na6b dump d2 d6m vdd pmos_slvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07 $ output source, stack bottom
Na7a d7m d1 vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ copy of Na1's current
Na7b d3 d1 d7m vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ copy, stack bottom
Na8a d3 d3 d8m vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ diode for the sink mirror
Na8b d8m d3 vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ diode, stack bottom
Na9a dump d3 d9m vss nmos_slvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07 $ output sink, 8x Na8
Na9b d9m d3 vss vss nmos_slvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07 $ output sink, stack bottom
Cd dump vss {1p*cscale}                          $ 75 uA x 100 ps moves dump 7.5 mV
* ---------------- wire load on every local net
Cw_r1 r1 vss {cw*cscale}
Cw_enb enb vss {cw*cscale}
Cw_nbe nbe vss {cw*cscale}
Cw_pbias pbias vss {cw*cscale}
Cw_bk0n bk0n vss {cw*cscale}
Cw_bk1n bk1n vss {cw*cscale}
Cw_bk2n bk2n vss {cw*cscale}
Cw_bk3n bk3n vss {cw*cscale}
Cw_bk0 bk0 vss {cw*cscale}
Cw_bk1 bk1 vss {cw*cscale}
Cw_bk2 bk2 vss {cw*cscale}
Cw_bk3 bk3 vss {cw*cscale}
Cw_g0x g0x vss {cw*cscale}
Cw_g1x g1x vss {cw*cscale}
Cw_g2x g2x vss {cw*cscale}
Cw_g3x g3x vss {cw*cscale}
Cw_gn0 gn0 vss {cw*cscale}
Cw_gn1 gn1 vss {cw*cscale}
Cw_gn2 gn2 vss {cw*cscale}
Cw_gn3 gn3 vss {cw*cscale}
Cw_gp0 gp0 vss {cw*cscale}
Cw_gp1 gp1 vss {cw*cscale}
Cw_gp2 gp2 vss {cw*cscale}
Cw_gp3 gp3 vss {cw*cscale}
Cw_n0m n0m vss {cw*cscale}
Cw_n1m n1m vss {cw*cscale}
Cw_n2m n2m vss {cw*cscale}
Cw_n3m n3m vss {cw*cscale}
Cw_n0 n0 vss {cw*cscale}
Cw_n1 n1 vss {cw*cscale}
Cw_n2 n2 vss {cw*cscale}
Cw_n3 n3 vss {cw*cscale}
Cw_p0m p0m vss {cw*cscale}
Cw_p1m p1m vss {cw*cscale}
Cw_p2m p2m vss {cw*cscale}
Cw_p3m p3m vss {cw*cscale}
Cw_p0 p0 vss {cw*cscale}
Cw_p1 p1 vss {cw*cscale}
Cw_p2 p2 vss {cw*cscale}
Cw_p3 p3 vss {cw*cscale}
Cw_dump dump vss {cw*cscale}
Cw_qpm qpm vss {cw*cscale}
Cw_qp qp vss {cw*cscale}
Cw_rep rep vss {cw*cscale}
Cw_qn qn vss {cw*cscale}
Cw_qnm qnm vss {cw*cscale}
Cw_a2t a2t vss {cw*cscale}
Cw_i0m i0m vss {cw*cscale}
Cw_pdm pdm vss {cw*cscale}
Cw_d1 d1 vss {cw*cscale}
Cw_d2 d2 vss {cw*cscale}
Cw_d3 d3 vss {cw*cscale}
Cw_a1t a1t vss {cw*cscale}
Cw_d1m d1m vss {cw*cscale}
Cw_d2m d2m vss {cw*cscale}
Cw_d6m d6m vss {cw*cscale}
Cw_d7m d7m vss {cw*cscale}
Cw_d8m d8m vss {cw*cscale}
Cw_d9m d9m vss {cw*cscale}
Cw_m1d m1d vss {cw*cscale}
Cw_m2d m2d vss {cw*cscale}
Cw_uo uo vss {cw*cscale}
Cw_ud ud vss {cw*cscale}
Cw_do do vss {cw*cscale}
Cw_dd dd vss {cw*cscale}
Cw_xa xa vss {cw*cscale}
Cw_xb xb vss {cw*cscale}
Cw_xc xc vss {cw*cscale}
Cw_xd xd vss {cw*cscale}
.ends cp
