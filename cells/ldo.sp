* ldo -- series regulator that supplies the ring oscillator of mirquad.
* vreg follows vc (alpha = 1). Error amplifier: complementary input pairs (n and p, 48 fins each)
* whose common tail current (20 uA) is steered by a current switch at VDD/2, so the summed
* transconductance is flat over vc 0.20 to 0.50 V; the four drain currents are summed in two
* stacked mirrors (1:4) that drive the gate of a 160-fin PMOS pass device. A lag network (Rz, Cz to
* vdd) keeps a high DC gain for accuracy while setting the gain near crossover to about 12, so the
* output node with its decoupling capacitor Cout is the dominant pole of the loop.
* Ports: vc   control voltage (gate input only, third-pole node of the loop filter)
*        en   enable, VDD level, high = on; low turns the pass off, pulls vreg to 0, stops the bias
*        iref 10 uA bias current flowing in (from a PMOS mirror of the bias block)
*        vreg regulated supply of the ring
*        vdd, vss
* Budget: quiescent current ~0.1 mA; pass device sized for 1 mA at 0.15 V dropout at ss_hot.
.subckt ldo vc en iref vreg vdd vss
* --- enable inverter
Nei_p enb en vdd vdd pmos_lvt l=20n nfin=1 $ minimum inverter, drives three small gates
Nei_n enb en vss vss nmos_lvt l=20n nfin=1 $ minimum inverter
Cw_enb enb vss {cw*cscale}
* --- bias: iref terminates on a diode, mirrored to a PMOS reference
Nrd iref iref vss vss nmos_slvt l=20n nfin=8 $ 10 uA diode: 1.25 uA/fin, gm/ID ~25 (gmid table)
Nroff iref enb vss vss nmos_lvt l=20n nfin=2 $ en low: shorts the diode, all mirrors off
Nrm pr iref vss vss nmos_slvt l=20n nfin=8 $ 1:1 copy, 10 uA into the PMOS reference
Cw_pr pr vss {cw*cscale}
Npr pr pr vdd vdd pmos_slvt l=20n nfin=8 $ PMOS reference diode, 1.25 uA/fin (gmid table)
Nproff pr en vdd vdd pmos_lvt l=20n nfin=2 $ en low: pulls the PMOS bias gate to vdd
Nptail tp pr vdd vdd pmos_slvt l=20n nfin=16 $ common tail 20 uA (2:1), weak inversion: saturates at ~0.08 V
Cw_tp tp vss {cw*cscale}
* --- current switch: above vsw the tail current leaves the p pair for the n pair (constant gm)
Rs1 vdd vsw {200k*rscale} $ divider VDD/2, 1.7 uA; ratio independent of rscale
Rs2 vsw vsx {200k*rscale} $ lower half
Nsxen vsx en vss vss nmos_lvt l=20n nfin=2 $ opens the divider when disabled
Cw_vsw vsw vss {cw*cscale}
Cw_vsx vsx vss {cw*cscale}
Nsw ns vsw tp vdd pmos_slvt l=20n nfin=48 $ matches one p input device: the split is set by vc - vsw
Cw_ns ns vss {cw*cscale}
Nnsd ns ns vss vss nmos_slvt l=20n nfin=16 $ diode for the switched current, 1.25 uA/fin at 20 uA
Nntail tn ns vss vss nmos_slvt l=20n nfin=16 $ n-pair tail, 1:1 copy of the switched current
Cw_tn tn vss {cw*cscale}
* --- input pairs: 48 fins each, 0.2 uA/fin at balance, gm/ID ~33 (gmid table), ~3 fF each at vc
N1n a1 vreg tn vss nmos_slvt l=20n nfin=48 $ n pair, feedback side; deep weak inversion for headroom at vc 0.5 V
N2n a2 vc tn vss nmos_slvt l=20n nfin=48 $ n pair, vc side
N1p b1 vreg tp vdd pmos_slvt l=20n nfin=48 $ p pair, feedback side; works down to vc 0.2 V
N2p b2 vc tp vdd pmos_slvt l=20n nfin=48 $ p pair, vc side
* --- summing mirrors (all stacks of two, 20 nm each: ro x3 for DC gain, same geometry for ratio)
* a1 carries I(N1n)+I(N2p) = 10 uA always; b1 carries I(N2n)+I(N1p) = 10 uA always
Na1t a1 a1 a1m vdd pmos_slvt l=20n nfin=16 $ pull-up sum diode, 10 uA: ~0.6 uA/fin, Vsg ~0.22 V keeps the n pair saturated
Na1b a1m a1 vdd vdd pmos_slvt l=20n nfin=16 $ lower half of the stack
Cw_a1 a1 vss {cw*cscale}
Cw_a1m a1m vss {cw*cscale}
Na2t a2 a2 a2m vdd pmos_slvt l=20n nfin=16 $ diode for I(N2n), same geometry as a1
Na2b a2m a2 vdd vdd pmos_slvt l=20n nfin=16 $ lower half
Cw_a2 a2 vss {cw*cscale}
Cw_a2m a2m vss {cw*cscale}
Nxa2t b1 a2 xa2m vdd pmos_slvt l=20n nfin=16 $ turns I(N2n) around into b1 (1:1)
Nxa2b xa2m a2 vdd vdd pmos_slvt l=20n nfin=16 $ lower half
Cw_xa2m xa2m vss {cw*cscale}
Nb1t b1 b1 b1m vss nmos_slvt l=20n nfin=16 $ pull-down sum diode, 10 uA
Nb1b b1m b1 vss vss nmos_slvt l=20n nfin=16 $ lower half
Cw_b1 b1 vss {cw*cscale}
Cw_b1m b1m vss {cw*cscale}
Nb2t b2 b2 b2m vss nmos_slvt l=20n nfin=16 $ diode for I(N2p), same geometry as b1
Nb2b b2m b2 vss vss nmos_slvt l=20n nfin=16 $ lower half
Cw_b2 b2 vss {cw*cscale}
Cw_b2m b2m vss {cw*cscale}
Nxb2t a1 b2 xb2m vss nmos_slvt l=20n nfin=16 $ turns I(N2p) around into a1 (1:1)
Nxb2b xb2m b2 vss vss nmos_slvt l=20n nfin=16 $ lower half
Cw_xb2m xb2m vss {cw*cscale}
* --- output stage: 1:4 copies, 40 uA each; gm_eff = 4 gm_in ~1.4 mS
Nput g a1 pum vdd pmos_slvt l=20n nfin=64 $ pull-up, 4x a1
Npub pum a1 vdd vdd pmos_slvt l=20n nfin=64 $ lower half
Cw_pum pum vss {cw*cscale}
Npdt g b1 pdm vss nmos_slvt l=20n nfin=64 $ pull-down, 4x b1
Npdb pdm b1 vss vss nmos_slvt l=20n nfin=64 $ lower half
Cw_pdm pdm vss {cw*cscale}
Cw_g g vss {cw*cscale}
* --- lag network: gain near crossover gm_eff*Rz ~8, zero ~25 MHz (well below the 150 MHz crossover)
Rz g z {10k*rscale} $ gain near crossover gm_eff*Rz ~12: closed-loop pole >= 150 MHz at 0.1 mA load
Cz z vdd {1p*cscale} $ zero at 1/(2 pi Rz Cz) ~16 MHz, 1/10 of crossover; to vdd so the gate follows the supply (PSRR)
Cw_z z vss {cw*cscale}
* --- pass device, decoupling and enable
Npass vreg g vdd vdd pmos_slvt l=20n nfin=160 $ ~9 uA/fin at Vsg 0.56, Vsd 0.15 (ss_hot): 1 mA with margin
Ngoff g en vdd vdd pmos_lvt l=20n nfin=4 $ en low: gate to vdd, pass off
Nvoff vreg enb vss vss nmos_lvt l=20n nfin=8 $ en low: discharges vreg
Cout vreg vss {30p*cscale} $ dominant pole; 3 GHz ring ripple ~1 mV
.ends ldo
