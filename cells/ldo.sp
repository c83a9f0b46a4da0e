* ldo -- series regulator that supplies the ring oscillator of mirquad.
* vreg follows vc (alpha = 1). Error amplifier: complementary input pairs (n and p, 96 fins each)
* whose common tail current (40 uA) is steered by a current switch at VDD/2, so the summed
* transconductance is flat over vc 0.20 to 0.50 V; the four drain currents are summed in two
* stacked mirrors (1:4) that drive the gate of a 192-fin lvt PMOS pass device. A lag network (Rz,
* Cz to vdd) keeps a high DC gain for accuracy while setting the gain near crossover to about 9, so
* the output node with its decoupling capacitor Cout is the dominant pole of the loop. The lag zero
* sits at ~96 MHz (RzCz 1.65 ns), so its pole-zero doublet leaves no slow settling tail.
* Ports: vc   control voltage (gate input only, third-pole node of the loop filter)
*        en   enable, VDD level, high = on; low turns the pass off, pulls vreg to 0, stops the bias
*        iref 10 uA bias current flowing in (from a PMOS mirror of the bias block)
*        vreg regulated supply of the ring
*        vdd, vss
* Budget: ring + LDO 4 mA at 0.7 V. LDO quiescent current 0.43 to 0.61 mA with a 10 uA iref
*   (0.25 mA of it is the bleeder that keeps the pass device's gm up at light load).
* Measured with the ldo dev deck (ldo_tb), corners tt, ss_cold, ss_hot, ff_cold, ff_hot; loads 0.1
* and 1 mA, vc 0.20/0.35/0.50 V:
*   static error vreg - vc      -4.6 .. +6.6 mV (worst ff_hot, vc 0.50 V, 0.1 mA)
*   vreg at vc = vdd, 1 mA       0.576 V at ss_hot (dropout 0.089 V), 0.594 V at ss_cold
*   closed-loop -3 dB vc->vreg   226 MHz (ss_hot, 0.1 mA) .. 1.12 GHz (ff_cold, 1 mA); peaking <= 2.1 dB
*   loop phase margin            59 .. 75 deg; step vc 0.34->0.36 V overshoots 6 .. 14 % (<= 2.7 mV)
*   settling, vc 0.34->0.36 V:   |vreg - final| at 10 ns after the step <= 0.023 mV (0.1 mA, 1 mA,
*                                and the ring as load), <= 1.2 mV at 5 ns (ss_hot), <= 0.0005 mV at 20 ns
*   start-up (VDD 0 -> vdd in 1 ns, all nodes 0, bias block on iref, ring load, vc 0.36 V): vreg
*     within 0.2 mV (1 ns means) at 16.5 ns (tt), 11 (ff_cold), 12 (ff_hot), 22 (ss_cold), 27.5 ns
*     (ss_hot); it follows the bias block, whose iref reaches 90 % at 17.8 / 11.3 / 16.7 / 22.9 / 33.2 ns
*   PSRR                         >= 26.5 dB from 0.1 to 10 MHz (ss_hot, 1 mA, vc 0.50 V)
*   ripple at 3 GHz, 1 mA +-50 % square load: 2.6 .. 3.4 mV pp; ring load <= 0.014 mV pp
*   vc input capacitance (closed loop, 100 MHz, one regulator): 2.2 .. 4.6 fF
*   highest vreg, vc = vdd, 0.1 mA (R9; no clamp): 0.634 (ss_hot) 0.639 (ss_cold) 0.679 (tt)
*     0.717 (ff_hot) 0.719 (ff_cold) V
*   en = 0: vreg < 1 mV, supply current 10 to 27 uA including the 10 uA iref
.subckt ldo vc en iref vreg vdd vss
* --- enable inverter
Nei_p enb en vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ minimum inverter, drives three small gates
Nei_n enb en vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ minimum inverter
Cw_enb enb vss {cw*cscale}
* --- bias: iref terminates on a diode, mirrored to a PMOS reference
Nrd iref iref vss vss nmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07 $ 10 uA diode: 1.25 uA/fin, gm/ID ~25 (gmid table)
Nroff iref enb vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ en low: shorts the diode, all mirrors off
Nrm pr iref vss vss nmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07 $ 1:1 copy, 10 uA into the PMOS reference
Cw_pr pr vss {cw*cscale}
Npr pr pr vdd vdd pmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07 $ PMOS reference diode, 1.25 uA/fin (gmid table)
Nproff pr en vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ en low: pulls the PMOS bias gate to vdd
Nptail tp pr vdd vdd pmos_slvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06 $ common tail 40 uA (4:1), weak inversion: saturates at ~0.08 V
Cw_tp tp vss {cw*cscale}
* --- current switch: above vsw the tail current leaves the p pair for the n pair (constant gm)
Rs1 vdd vsw {200k*rscale} $ divider VDD/2, 1.7 uA; ratio independent of rscale
Rs2 vsw vsx {200k*rscale} $ lower half
Nsxen vsx en vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ opens the divider when disabled
Cw_vsw vsw vss {cw*cscale}
Cw_vsx vsx vss {cw*cscale}
Nsw ns vsw tp vdd pmos_slvt l=20n nfin=96 asej=8.813e-14 adej=8.813e-14 psej=5.252e-06 pdej=5.252e-06 $ matches one p input device: the split is set by vc - vsw
Cw_ns ns vss {cw*cscale}
Nnsd ns ns vss vss nmos_slvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06 $ diode for the switched current, 1.25 uA/fin at 40 uA
Nntail tn ns vss vss nmos_slvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06 $ n-pair tail, 1:1 copy of the switched current
Cw_tn tn vss {cw*cscale}
* --- input pairs: 96 fins each, 0.2 uA/fin at balance, gm/ID ~33 (gmid table), ~6 fF each at vc
N1n a1 vreg tn vss nmos_slvt l=20n nfin=96 asej=8.813e-14 adej=8.813e-14 psej=5.252e-06 pdej=5.252e-06 $ n pair, feedback side; deep weak inversion for headroom at vc 0.5 V
N2n a2 vc tn vss nmos_slvt l=20n nfin=96 asej=8.813e-14 adej=8.813e-14 psej=5.252e-06 pdej=5.252e-06 $ n pair, vc side
N1p b1 vreg tp vdd pmos_slvt l=20n nfin=96 asej=8.813e-14 adej=8.813e-14 psej=5.252e-06 pdej=5.252e-06 $ p pair, feedback side; works down to vc 0.2 V
N2p b2 vc tp vdd pmos_slvt l=20n nfin=96 asej=8.813e-14 adej=8.813e-14 psej=5.252e-06 pdej=5.252e-06 $ p pair, vc side
* --- summing mirrors (all stacks of two, 20 nm each: ro x3 for DC gain, same geometry for ratio)
* a1 carries I(N1n)+I(N2p) = 20 uA always; b1 carries I(N2n)+I(N1p) = 20 uA always
Na1t a1 a1 a1m vdd pmos_slvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06 $ pull-up sum diode, 20 uA: ~0.6 uA/fin, Vsg ~0.22 V keeps the n pair saturated
Na1b a1m a1 vdd vdd pmos_slvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06 $ lower half of the stack
Cw_a1 a1 vss {cw*cscale}
Cw_a1m a1m vss {cw*cscale}
Na2t a2 a2 a2m vdd pmos_slvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06 $ diode for I(N2n), same geometry as a1
Na2b a2m a2 vdd vdd pmos_slvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06 $ lower half
Cw_a2 a2 vss {cw*cscale}
Cw_a2m a2m vss {cw*cscale}
Nxa2t b1 a2 xa2m vdd pmos_slvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06 $ turns I(N2n) around into b1 (1:1)
Nxa2b xa2m a2 vdd vdd pmos_slvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06 $ lower half
Cw_xa2m xa2m vss {cw*cscale}
Nb1t b1 b1 b1m vss nmos_slvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06 $ pull-down sum diode, 20 uA
Nb1b b1m b1 vss vss nmos_slvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06 $ lower half
Cw_b1 b1 vss {cw*cscale}
Cw_b1m b1m vss {cw*cscale}
Nb2t b2 b2 b2m vss nmos_slvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06 $ diode for I(N2p), same geometry as b1
Nb2b b2m b2 vss vss nmos_slvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06 $ lower half
Cw_b2 b2 vss {cw*cscale}
Cw_b2m b2m vss {cw*cscale}
Nxb2t a1 b2 xb2m vss nmos_slvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06 $ turns I(N2p) around into a1 (1:1)
Nxb2b xb2m b2 vss vss nmos_slvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06 $ lower half
Cw_xb2m xb2m vss {cw*cscale}
* --- output stage: 1:4 copies, 80 uA each; gm_eff = 4 gm_in ~2.8 mS
Nput g a1 pum vdd pmos_slvt l=20n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=6.98e-06 pdej=6.98e-06 $ pull-up, 4x a1
Npub pum a1 vdd vdd pmos_slvt l=20n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=6.98e-06 pdej=6.98e-06 $ lower half
Cw_pum pum vss {cw*cscale}
Npdt g b1 pdm vss nmos_slvt l=20n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=6.98e-06 pdej=6.98e-06 $ pull-down, 4x b1
Npdb pdm b1 vss vss nmos_slvt l=20n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=6.98e-06 pdej=6.98e-06 $ lower half
Cw_pdm pdm vss {cw*cscale}
Cw_g g vss {cw*cscale}
* --- lag network: gain near crossover gm_eff*Rz ~9; zero ~100 MHz, a fast doublet (settling tail RzCz 1.65 ns)
Rz g z {3.3k*rscale} $ gain near crossover gm_eff*Rz ~9: closed-loop pole >= 150 MHz at 0.1 mA load
Cz z vdd {0.5p*cscale} $ zero at 1/(2 pi Rz Cz) ~96 MHz (73 MHz at ss): tail decays with 1.65 ns, < 0.2 mV 10 ns after a 20 mV step; 3 pF (16 MHz) left a 10 ns tail; to vdd so the gate follows the supply (PSRR)
Cw_z z vss {cw*cscale}
* --- pass device, decoupling and enable
Npass vreg g vdd vdd pmos_lvt l=20n nfin=192 asej=1.763e-13 adej=1.763e-13 psej=1.044e-05 pdej=1.044e-05 $ lvt: Vsg >= 0.19 at 0.1 mA keeps the pull-up stack saturated; 1 mA at Vsd 0.15 (ss_hot) with g ~0.2
Ngoff g en vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ en low: gate to vdd, pass off
Nbleed vreg iref vss vss nmos_slvt l=20n nfin=200 asej=1.836e-13 adej=1.836e-13 psej=1.087e-05 pdej=1.087e-05 $ 250 uA minimum load (25x iref): keeps the pass gm >= 1/3 of its full-load value
Nvoff vreg enb vss vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07 $ en low: discharges vreg
Cout vreg vss {30p*cscale} $ dominant pole: crossover = gm_eff*Rz*gm_pass/Cout; 3 GHz ripple ~3.5 mV pp at 1 mA +-50 %
.ends ldo
