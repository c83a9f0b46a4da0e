* ring: four-stage pseudo-differential ring oscillator of the PLL, supplied from the regulator.
*
* Ports: b0 b1 b2  band code, VDD level (0 or VDD), b2 the MSB
*        rst       VDD level, active high: pulls a0 low and a0b high so the ring never starts in its
*                  even (latched) state (design review R7)
*        a0..a3    taps at 0, 45, 90, 135 degrees; a0b..a3b at 180 degrees from each
*        vreg      supply from the regulator, 0.20 to 0.50 V (the ring has no VDD port)
*        vss       ground
*
* Ordering of the taps: each stage is a pair of inverters. Stages 0 to 2 drive a(k+1)b from a(k)
* and a(k+1) from a(k)b, so a(k+1) is a(k) delayed by one stage (45 degrees of the 8-delay
* period). Stage 3 closes the ring crossed: it drives a0 from a3 and a0b from a3b, the one odd
* inversion around the differential loop. Each single-ended path is a loop of eight inverters (even),
* so its static state has a(k) = a(k)b: the cross-coupled latch on each tap pair fights that state,
* and rst forbids it at start-up.
*
* Each tap: base inverter 6+6 fins, latch inverter 3+3 fins (half the base), and for each band bit
* a leg of 1/2/4 fins (main) plus 1/1/2 fins (latch), both in series with that tap's own pair of
* switches (NMOS gated by b, PMOS gated by the bit's complement made at vreg level). Latch and main
* legs share the switches, so the latch scales with the band; no leg node is shared between taps.
* A 5 fF tap capacitor (times cscale) sets the stage delay so 3.0 GHz falls near vreg 0.35 V in the
* middle of the code. Every tap has the same reset devices (one gated, the others held off by vss).
* Sizes from tables/delay_tt.tsv (slvt FO4 19 ps at 0.35 V) and tables/gmid_tt.tsv (slvt NMOS
* 11.4 uA/fin, PMOS 8.3 uA/fin at |Vgs| 0.35 V: P and N given equal fins, the latch pair
* restores symmetry between the halves).
* Devices: 198. Budget: <= 2.5 mW at 3.0 GHz.
*
* Measured, dev deck benches/dev/ring_tb.sp and its sweep (the same circuit with the alterparam
* loop over band and vreg): ring with eight phbuf, each phbuf output on 5 fF plus a kit BUFx2 input,
* vreg from an ideal source. Frequency of ph0 in GHz, from rising edges after start-up.
*
* tt (ring_tb sweep, rows band, columns vreg in V):
*   band  0.20  0.25  0.30  0.35  0.40  0.45  0.50
*      0  0.41  0.91  1.56  2.27  2.96  3.61  4.20
*      1  0.44  0.98  1.67  2.42  3.15  3.83  4.46
*      2  0.49  1.08  1.84  2.66  3.47  4.23  4.92
*      3  0.51  1.13  1.93  2.78  3.62  4.41  5.12
*      4  0.57  1.26  2.13  3.08  4.01  4.87  5.66
*      5  0.59  1.30  2.20  3.17  4.13  5.01  5.82
*      6  0.62  1.38  2.35  3.38  4.40  5.35  6.21
*      7  0.64  1.42  2.40  3.46  4.49  5.45  6.34
*
* ss_hot (same deck and sweep):
*   band  0.20  0.25  0.30  0.35  0.40  0.45 0.452  0.50
*      0  0.56  0.95  1.39  1.84  2.28  2.69  2.71  3.08
*      1  0.61  1.02  1.49  1.96  2.43  2.87  2.89  3.27
*      2  0.67  1.13  1.65  2.18  2.69  3.17  3.19  3.62
*      3  0.71  1.19  1.72  2.27  2.81  3.31  3.33  3.78
*      4  0.79  1.32  1.92  2.53  3.12  3.68  3.71  4.20
*      5  0.81  1.36  1.98  2.61  3.22  3.79  3.82  4.32
*      6  0.87  1.46  2.12  2.79  3.44  4.06  4.08  4.62
*      7  0.89  1.49  2.16  2.85  3.51  4.14  4.17  4.72
*
* ff_cold (same deck and sweep):
*   band  0.20 0.228  0.25  0.30  0.35  0.40  0.45  0.50
*      0     -  0.75     -     -  2.93     -     -  5.56
*      1     -     -     -     -     -     -     -     -
*      2     -     -     -     -     -     -     -     -
*      3  0.52  0.92     -     -  3.56     -     -  6.69
*      4  0.57  1.01     -     -  3.91     -     -  7.35
*      5     -     -     -     -     -     -     -     -
*      6     -     -     -     -     -     -     -     -
*      7  0.64  1.13     -     -  4.35     -     -  8.15
*
* '-' marks a point not run (ff_cold: only bands 0, 3, 4, 7 at four vreg were run) or whose
* measure failed (ff_cold band 0 at 0.20 V: the run was shorter than four periods).
* tt: 3.0 GHz in band 4 at vreg 0.346 V; Kvco there 19 GHz/V (0.30 to 0.40 V), d ln f/d vreg
* 6.3 /V. Band 3 reaches 3.0 GHz at 0.363 V (17 GHz/V). Monotonic in vreg and in the code at
* every vreg; adjacent bands overlap by more than 90 % of the wider band's span.
* Ring power from vreg (ring_tb, tt): 23 uW at 2.27 GHz (band 0, 0.35 V), 46 uW at 3.46 GHz
* (band 7, 0.35 V), 187 uW at 6.3 GHz (band 7, 0.50 V): about 35 uW at 3.0 GHz.
* Start-up (ring_tb part 2, tt): vreg ramped 0 to 0.35 V in 2 ns from the all-zero operating
* point, rst released at 2.2 ns: oscillates in band 0 (2.27 GHz) and band 7 (3.46 GHz).
* Not run: start-up at the other corners; the doubled-wire loads.
* Corners: ss_hot band 7 reaches 4.72 GHz at 0.50 V and 4.17 GHz at 0.452 V (targets 3.40 and
* 3.36); ff_cold band 0 is 0.75 GHz at 0.228 V (target <= 1.93 GHz). ss_hot: 3.0 GHz in band 4
* at 0.390 V (Kvco 12 GHz/V) or band 5 at 0.383 V. ff_cold: 3.0 GHz near 0.36 V in band 0 and
* below 0.35 V in band 3 (coarse points only).
.subckt ring b0 b1 b2 rst a0 a1 a2 a3 a0b a1b a2b a3b vreg vss
* band-bit complements at vreg level: 0 when b = 1, vreg when b = 0 (gate of the PMOS leg switches)
Nbi0p b0n b0 vreg vreg pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ complement of b0: drives only 8 switch gates, 1 fin
Nbi0n b0n b0 vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ input at VDD level overdrives it; 1 fin
Nbi1p b1n b1 vreg vreg pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ complement of b1: drives only 8 switch gates, 1 fin
Nbi1n b1n b1 vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ input at VDD level overdrives it; 1 fin
Nbi2p b2n b2 vreg vreg pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ complement of b2: drives only 8 switch gates, 1 fin
Nbi2n b2n b2 vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ input at VDD level overdrives it; 1 fin
* ---- tap a0: main inverter from a3, latch from a0b, band legs
Na0_mp a0 a3 vreg vreg pmos_slvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ base pull-up, band 0 sets the low end: delay table at 0.20 V
Na0_mn a0 a3 vss vss nmos_slvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ base pull-down, matched to the PMOS in current (gmid table)
Na0_lp a0 a0b vreg vreg pmos_slvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ latch: half the base inverter keeps the pair apart and still lets it switch
Na0_ln a0 a0b vss vss nmos_slvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ latch pull-down, half the base
Na0_mp0 a0_p0 a3 vreg vreg pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ band leg b0: weight 1 of the binary code, at the rail
Na0_mn0 a0_n0 a3 vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ band leg b0 pull-down, weight 1
Na0_lp0 a0_p0 a0b vreg vreg pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ latch leg b0: the latch scales with the band
Na0_ln0 a0_n0 a0b vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ latch leg b0 pull-down
Na0_sp0 a0 b0n a0_p0 vreg pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ switch of leg b0, on the tap side so the leg node never floats for long; gate at 0 gives |Vgs| = vreg, twice the leg fins
Na0_sn0 a0 b0 a0_n0 vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ switch of leg b0: gate at VDD, strong, as many fins as its legs
Na0_mp1 a0_p1 a3 vreg vreg pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ band leg b1: weight 2 of the binary code, at the rail
Na0_mn1 a0_n1 a3 vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ band leg b1 pull-down, weight 2
Na0_lp1 a0_p1 a0b vreg vreg pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ latch leg b1: the latch scales with the band
Na0_ln1 a0_n1 a0b vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ latch leg b1 pull-down
Na0_sp1 a0 b1n a0_p1 vreg pmos_slvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ switch of leg b1, on the tap side so the leg node never floats for long; gate at 0 gives |Vgs| = vreg, twice the leg fins
Na0_sn1 a0 b1 a0_n1 vss nmos_slvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ switch of leg b1: gate at VDD, strong, as many fins as its legs
Na0_mp2 a0_p2 a3 vreg vreg pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ band leg b2: weight 4 of the binary code, at the rail
Na0_mn2 a0_n2 a3 vss vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ band leg b2 pull-down, weight 4
Na0_lp2 a0_p2 a0b vreg vreg pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ latch leg b2: the latch scales with the band
Na0_ln2 a0_n2 a0b vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ latch leg b2 pull-down
Na0_sp2 a0 b2n a0_p2 vreg pmos_slvt l=20n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=7.16e-07 pdej=7.16e-07 $ switch of leg b2, on the tap side so the leg node never floats for long; gate at 0 gives |Vgs| = vreg, twice the leg fins
Na0_sn2 a0 b2 a0_n2 vss nmos_slvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ switch of leg b2: gate at VDD, strong, as many fins as its legs
Na0_rd a0 rst vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ reset: pulls a0 low, gate at VDD beats band 7 at 0.5 V
Na0_ru vreg vss a0 vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ off copy of the a0b reset pull-up: same load on every tap
* ---- tap a1: main inverter from a0b, latch from a1b, band legs
Na1_mp a1 a0b vreg vreg pmos_slvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ base pull-up, band 0 sets the low end: delay table at 0.20 V
Na1_mn a1 a0b vss vss nmos_slvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ base pull-down, matched to the PMOS in current (gmid table)
Na1_lp a1 a1b vreg vreg pmos_slvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ latch: half the base inverter keeps the pair apart and still lets it switch
Na1_ln a1 a1b vss vss nmos_slvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ latch pull-down, half the base
Na1_mp0 a1_p0 a0b vreg vreg pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ band leg b0: weight 1 of the binary code, at the rail
Na1_mn0 a1_n0 a0b vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ band leg b0 pull-down, weight 1
Na1_lp0 a1_p0 a1b vreg vreg pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ latch leg b0: the latch scales with the band
Na1_ln0 a1_n0 a1b vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ latch leg b0 pull-down
Na1_sp0 a1 b0n a1_p0 vreg pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ switch of leg b0, on the tap side so the leg node never floats for long; gate at 0 gives |Vgs| = vreg, twice the leg fins
Na1_sn0 a1 b0 a1_n0 vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ switch of leg b0: gate at VDD, strong, as many fins as its legs
Na1_mp1 a1_p1 a0b vreg vreg pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ band leg b1: weight 2 of the binary code, at the rail
Na1_mn1 a1_n1 a0b vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ band leg b1 pull-down, weight 2
Na1_lp1 a1_p1 a1b vreg vreg pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ latch leg b1: the latch scales with the band
Na1_ln1 a1_n1 a1b vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ latch leg b1 pull-down
Na1_sp1 a1 b1n a1_p1 vreg pmos_slvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ switch of leg b1, on the tap side so the leg node never floats for long; gate at 0 gives |Vgs| = vreg, twice the leg fins
Na1_sn1 a1 b1 a1_n1 vss nmos_slvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ switch of leg b1: gate at VDD, strong, as many fins as its legs
Na1_mp2 a1_p2 a0b vreg vreg pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ band leg b2: weight 4 of the binary code, at the rail
Na1_mn2 a1_n2 a0b vss vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ band leg b2 pull-down, weight 4
Na1_lp2 a1_p2 a1b vreg vreg pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ latch leg b2: the latch scales with the band
Na1_ln2 a1_n2 a1b vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ latch leg b2 pull-down
Na1_sp2 a1 b2n a1_p2 vreg pmos_slvt l=20n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=7.16e-07 pdej=7.16e-07 $ switch of leg b2, on the tap side so the leg node never floats for long; gate at 0 gives |Vgs| = vreg, twice the leg fins
Na1_sn2 a1 b2 a1_n2 vss nmos_slvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ switch of leg b2: gate at VDD, strong, as many fins as its legs
Na1_rd a1 vss vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ off copy of the a0 reset pull-down: same load on every tap
Na1_ru vreg vss a1 vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ off copy of the a0b reset pull-up: same load on every tap
* ---- tap a2: main inverter from a1b, latch from a2b, band legs
Na2_mp a2 a1b vreg vreg pmos_slvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ base pull-up, band 0 sets the low end: delay table at 0.20 V
Na2_mn a2 a1b vss vss nmos_slvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ base pull-down, matched to the PMOS in current (gmid table)
Na2_lp a2 a2b vreg vreg pmos_slvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ latch: half the base inverter keeps the pair apart and still lets it switch
Na2_ln a2 a2b vss vss nmos_slvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ latch pull-down, half the base
Na2_mp0 a2_p0 a1b vreg vreg pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ band leg b0: weight 1 of the binary code, at the rail
Na2_mn0 a2_n0 a1b vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ band leg b0 pull-down, weight 1
Na2_lp0 a2_p0 a2b vreg vreg pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ latch leg b0: the latch scales with the band
Na2_ln0 a2_n0 a2b vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ latch leg b0 pull-down
Na2_sp0 a2 b0n a2_p0 vreg pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ switch of leg b0, on the tap side so the leg node never floats for long; gate at 0 gives |Vgs| = vreg, twice the leg fins
Na2_sn0 a2 b0 a2_n0 vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ switch of leg b0: gate at VDD, strong, as many fins as its legs
Na2_mp1 a2_p1 a1b vreg vreg pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ band leg b1: weight 2 of the binary code, at the rail
Na2_mn1 a2_n1 a1b vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ band leg b1 pull-down, weight 2
Na2_lp1 a2_p1 a2b vreg vreg pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ latch leg b1: the latch scales with the band
Na2_ln1 a2_n1 a2b vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ latch leg b1 pull-down
Na2_sp1 a2 b1n a2_p1 vreg pmos_slvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ switch of leg b1, on the tap side so the leg node never floats for long; gate at 0 gives |Vgs| = vreg, twice the leg fins
Na2_sn1 a2 b1 a2_n1 vss nmos_slvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ switch of leg b1: gate at VDD, strong, as many fins as its legs
Na2_mp2 a2_p2 a1b vreg vreg pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ band leg b2: weight 4 of the binary code, at the rail
Na2_mn2 a2_n2 a1b vss vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ band leg b2 pull-down, weight 4
Na2_lp2 a2_p2 a2b vreg vreg pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ latch leg b2: the latch scales with the band
Na2_ln2 a2_n2 a2b vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ latch leg b2 pull-down
Na2_sp2 a2 b2n a2_p2 vreg pmos_slvt l=20n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=7.16e-07 pdej=7.16e-07 $ switch of leg b2, on the tap side so the leg node never floats for long; gate at 0 gives |Vgs| = vreg, twice the leg fins
Na2_sn2 a2 b2 a2_n2 vss nmos_slvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ switch of leg b2: gate at VDD, strong, as many fins as its legs
Na2_rd a2 vss vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ off copy of the a0 reset pull-down: same load on every tap
Na2_ru vreg vss a2 vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ off copy of the a0b reset pull-up: same load on every tap
* ---- tap a3: main inverter from a2b, latch from a3b, band legs
Na3_mp a3 a2b vreg vreg pmos_slvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ base pull-up, band 0 sets the low end: delay table at 0.20 V
Na3_mn a3 a2b vss vss nmos_slvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ base pull-down, matched to the PMOS in current (gmid table)
Na3_lp a3 a3b vreg vreg pmos_slvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ latch: half the base inverter keeps the pair apart and still lets it switch
Na3_ln a3 a3b vss vss nmos_slvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ latch pull-down, half the base
Na3_mp0 a3_p0 a2b vreg vreg pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ band leg b0: weight 1 of the binary code, at the rail
Na3_mn0 a3_n0 a2b vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ band leg b0 pull-down, weight 1
Na3_lp0 a3_p0 a3b vreg vreg pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ latch leg b0: the latch scales with the band
Na3_ln0 a3_n0 a3b vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ latch leg b0 pull-down
Na3_sp0 a3 b0n a3_p0 vreg pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ switch of leg b0, on the tap side so the leg node never floats for long; gate at 0 gives |Vgs| = vreg, twice the leg fins
Na3_sn0 a3 b0 a3_n0 vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ switch of leg b0: gate at VDD, strong, as many fins as its legs
Na3_mp1 a3_p1 a2b vreg vreg pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ band leg b1: weight 2 of the binary code, at the rail
Na3_mn1 a3_n1 a2b vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ band leg b1 pull-down, weight 2
Na3_lp1 a3_p1 a3b vreg vreg pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ latch leg b1: the latch scales with the band
Na3_ln1 a3_n1 a3b vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ latch leg b1 pull-down
Na3_sp1 a3 b1n a3_p1 vreg pmos_slvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ switch of leg b1, on the tap side so the leg node never floats for long; gate at 0 gives |Vgs| = vreg, twice the leg fins
Na3_sn1 a3 b1 a3_n1 vss nmos_slvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ switch of leg b1: gate at VDD, strong, as many fins as its legs
Na3_mp2 a3_p2 a2b vreg vreg pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ band leg b2: weight 4 of the binary code, at the rail
Na3_mn2 a3_n2 a2b vss vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ band leg b2 pull-down, weight 4
Na3_lp2 a3_p2 a3b vreg vreg pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ latch leg b2: the latch scales with the band
Na3_ln2 a3_n2 a3b vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ latch leg b2 pull-down
Na3_sp2 a3 b2n a3_p2 vreg pmos_slvt l=20n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=7.16e-07 pdej=7.16e-07 $ switch of leg b2, on the tap side so the leg node never floats for long; gate at 0 gives |Vgs| = vreg, twice the leg fins
Na3_sn2 a3 b2 a3_n2 vss nmos_slvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ switch of leg b2: gate at VDD, strong, as many fins as its legs
Na3_rd a3 vss vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ off copy of the a0 reset pull-down: same load on every tap
Na3_ru vreg vss a3 vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ off copy of the a0b reset pull-up: same load on every tap
* ---- tap a0b: main inverter from a3b, latch from a0, band legs
Na0b_mp a0b a3b vreg vreg pmos_slvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ base pull-up, band 0 sets the low end: delay table at 0.20 V
Na0b_mn a0b a3b vss vss nmos_slvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ base pull-down, matched to the PMOS in current (gmid table)
Na0b_lp a0b a0 vreg vreg pmos_slvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ latch: half the base inverter keeps the pair apart and still lets it switch
Na0b_ln a0b a0 vss vss nmos_slvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ latch pull-down, half the base
Na0b_mp0 a0b_p0 a3b vreg vreg pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ band leg b0: weight 1 of the binary code, at the rail
Na0b_mn0 a0b_n0 a3b vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ band leg b0 pull-down, weight 1
Na0b_lp0 a0b_p0 a0 vreg vreg pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ latch leg b0: the latch scales with the band
Na0b_ln0 a0b_n0 a0 vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ latch leg b0 pull-down
Na0b_sp0 a0b b0n a0b_p0 vreg pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ switch of leg b0, on the tap side so the leg node never floats for long; gate at 0 gives |Vgs| = vreg, twice the leg fins
Na0b_sn0 a0b b0 a0b_n0 vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ switch of leg b0: gate at VDD, strong, as many fins as its legs
Na0b_mp1 a0b_p1 a3b vreg vreg pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ band leg b1: weight 2 of the binary code, at the rail
Na0b_mn1 a0b_n1 a3b vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ band leg b1 pull-down, weight 2
Na0b_lp1 a0b_p1 a0 vreg vreg pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ latch leg b1: the latch scales with the band
Na0b_ln1 a0b_n1 a0 vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ latch leg b1 pull-down
Na0b_sp1 a0b b1n a0b_p1 vreg pmos_slvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ switch of leg b1, on the tap side so the leg node never floats for long; gate at 0 gives |Vgs| = vreg, twice the leg fins
Na0b_sn1 a0b b1 a0b_n1 vss nmos_slvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ switch of leg b1: gate at VDD, strong, as many fins as its legs
Na0b_mp2 a0b_p2 a3b vreg vreg pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ band leg b2: weight 4 of the binary code, at the rail
Na0b_mn2 a0b_n2 a3b vss vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ band leg b2 pull-down, weight 4
Na0b_lp2 a0b_p2 a0 vreg vreg pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ latch leg b2: the latch scales with the band
Na0b_ln2 a0b_n2 a0 vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ latch leg b2 pull-down
Na0b_sp2 a0b b2n a0b_p2 vreg pmos_slvt l=20n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=7.16e-07 pdej=7.16e-07 $ switch of leg b2, on the tap side so the leg node never floats for long; gate at 0 gives |Vgs| = vreg, twice the leg fins
Na0b_sn2 a0b b2 a0b_n2 vss nmos_slvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ switch of leg b2: gate at VDD, strong, as many fins as its legs
Na0b_rd a0b vss vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ off copy of the a0 reset pull-down: same load on every tap
Na0b_ru vreg rst a0b vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ reset: pulls a0b toward vreg (NMOS, gate at VDD)
* ---- tap a1b: main inverter from a0, latch from a1, band legs
Na1b_mp a1b a0 vreg vreg pmos_slvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ base pull-up, band 0 sets the low end: delay table at 0.20 V
Na1b_mn a1b a0 vss vss nmos_slvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ base pull-down, matched to the PMOS in current (gmid table)
Na1b_lp a1b a1 vreg vreg pmos_slvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ latch: half the base inverter keeps the pair apart and still lets it switch
Na1b_ln a1b a1 vss vss nmos_slvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ latch pull-down, half the base
Na1b_mp0 a1b_p0 a0 vreg vreg pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ band leg b0: weight 1 of the binary code, at the rail
Na1b_mn0 a1b_n0 a0 vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ band leg b0 pull-down, weight 1
Na1b_lp0 a1b_p0 a1 vreg vreg pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ latch leg b0: the latch scales with the band
Na1b_ln0 a1b_n0 a1 vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ latch leg b0 pull-down
Na1b_sp0 a1b b0n a1b_p0 vreg pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ switch of leg b0, on the tap side so the leg node never floats for long; gate at 0 gives |Vgs| = vreg, twice the leg fins
Na1b_sn0 a1b b0 a1b_n0 vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ switch of leg b0: gate at VDD, strong, as many fins as its legs
Na1b_mp1 a1b_p1 a0 vreg vreg pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ band leg b1: weight 2 of the binary code, at the rail
Na1b_mn1 a1b_n1 a0 vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ band leg b1 pull-down, weight 2
Na1b_lp1 a1b_p1 a1 vreg vreg pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ latch leg b1: the latch scales with the band
Na1b_ln1 a1b_n1 a1 vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ latch leg b1 pull-down
Na1b_sp1 a1b b1n a1b_p1 vreg pmos_slvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ switch of leg b1, on the tap side so the leg node never floats for long; gate at 0 gives |Vgs| = vreg, twice the leg fins
Na1b_sn1 a1b b1 a1b_n1 vss nmos_slvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ switch of leg b1: gate at VDD, strong, as many fins as its legs
Na1b_mp2 a1b_p2 a0 vreg vreg pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ band leg b2: weight 4 of the binary code, at the rail
Na1b_mn2 a1b_n2 a0 vss vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ band leg b2 pull-down, weight 4
Na1b_lp2 a1b_p2 a1 vreg vreg pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ latch leg b2: the latch scales with the band
Na1b_ln2 a1b_n2 a1 vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ latch leg b2 pull-down
Na1b_sp2 a1b b2n a1b_p2 vreg pmos_slvt l=20n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=7.16e-07 pdej=7.16e-07 $ switch of leg b2, on the tap side so the leg node never floats for long; gate at 0 gives |Vgs| = vreg, twice the leg fins
Na1b_sn2 a1b b2 a1b_n2 vss nmos_slvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ switch of leg b2: gate at VDD, strong, as many fins as its legs
Na1b_rd a1b vss vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ off copy of the a0 reset pull-down: same load on every tap
Na1b_ru vreg vss a1b vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ off copy of the a0b reset pull-up: same load on every tap
* ---- tap a2b: main inverter from a1, latch from a2, band legs
Na2b_mp a2b a1 vreg vreg pmos_slvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ base pull-up, band 0 sets the low end: delay table at 0.20 V
Na2b_mn a2b a1 vss vss nmos_slvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ base pull-down, matched to the PMOS in current (gmid table)
Na2b_lp a2b a2 vreg vreg pmos_slvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ latch: half the base inverter keeps the pair apart and still lets it switch
Na2b_ln a2b a2 vss vss nmos_slvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ latch pull-down, half the base
Na2b_mp0 a2b_p0 a1 vreg vreg pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ band leg b0: weight 1 of the binary code, at the rail
Na2b_mn0 a2b_n0 a1 vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ band leg b0 pull-down, weight 1
Na2b_lp0 a2b_p0 a2 vreg vreg pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ latch leg b0: the latch scales with the band
Na2b_ln0 a2b_n0 a2 vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ latch leg b0 pull-down
Na2b_sp0 a2b b0n a2b_p0 vreg pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ switch of leg b0, on the tap side so the leg node never floats for long; gate at 0 gives |Vgs| = vreg, twice the leg fins
Na2b_sn0 a2b b0 a2b_n0 vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ switch of leg b0: gate at VDD, strong, as many fins as its legs
Na2b_mp1 a2b_p1 a1 vreg vreg pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ band leg b1: weight 2 of the binary code, at the rail
Na2b_mn1 a2b_n1 a1 vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ band leg b1 pull-down, weight 2
Na2b_lp1 a2b_p1 a2 vreg vreg pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ latch leg b1: the latch scales with the band
Na2b_ln1 a2b_n1 a2 vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ latch leg b1 pull-down
Na2b_sp1 a2b b1n a2b_p1 vreg pmos_slvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ switch of leg b1, on the tap side so the leg node never floats for long; gate at 0 gives |Vgs| = vreg, twice the leg fins
Na2b_sn1 a2b b1 a2b_n1 vss nmos_slvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ switch of leg b1: gate at VDD, strong, as many fins as its legs
Na2b_mp2 a2b_p2 a1 vreg vreg pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ band leg b2: weight 4 of the binary code, at the rail
Na2b_mn2 a2b_n2 a1 vss vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ band leg b2 pull-down, weight 4
Na2b_lp2 a2b_p2 a2 vreg vreg pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ latch leg b2: the latch scales with the band
Na2b_ln2 a2b_n2 a2 vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ latch leg b2 pull-down
Na2b_sp2 a2b b2n a2b_p2 vreg pmos_slvt l=20n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=7.16e-07 pdej=7.16e-07 $ switch of leg b2, on the tap side so the leg node never floats for long; gate at 0 gives |Vgs| = vreg, twice the leg fins
Na2b_sn2 a2b b2 a2b_n2 vss nmos_slvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ switch of leg b2: gate at VDD, strong, as many fins as its legs
Na2b_rd a2b vss vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ off copy of the a0 reset pull-down: same load on every tap
Na2b_ru vreg vss a2b vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ off copy of the a0b reset pull-up: same load on every tap
* ---- tap a3b: main inverter from a2, latch from a3, band legs
Na3b_mp a3b a2 vreg vreg pmos_slvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ base pull-up, band 0 sets the low end: delay table at 0.20 V
Na3b_mn a3b a2 vss vss nmos_slvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ base pull-down, matched to the PMOS in current (gmid table)
Na3b_lp a3b a3 vreg vreg pmos_slvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ latch: half the base inverter keeps the pair apart and still lets it switch
Na3b_ln a3b a3 vss vss nmos_slvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ latch pull-down, half the base
Na3b_mp0 a3b_p0 a2 vreg vreg pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ band leg b0: weight 1 of the binary code, at the rail
Na3b_mn0 a3b_n0 a2 vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ band leg b0 pull-down, weight 1
Na3b_lp0 a3b_p0 a3 vreg vreg pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ latch leg b0: the latch scales with the band
Na3b_ln0 a3b_n0 a3 vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ latch leg b0 pull-down
Na3b_sp0 a3b b0n a3b_p0 vreg pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ switch of leg b0, on the tap side so the leg node never floats for long; gate at 0 gives |Vgs| = vreg, twice the leg fins
Na3b_sn0 a3b b0 a3b_n0 vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ switch of leg b0: gate at VDD, strong, as many fins as its legs
Na3b_mp1 a3b_p1 a2 vreg vreg pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ band leg b1: weight 2 of the binary code, at the rail
Na3b_mn1 a3b_n1 a2 vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ band leg b1 pull-down, weight 2
Na3b_lp1 a3b_p1 a3 vreg vreg pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ latch leg b1: the latch scales with the band
Na3b_ln1 a3b_n1 a3 vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ latch leg b1 pull-down
Na3b_sp1 a3b b1n a3b_p1 vreg pmos_slvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ switch of leg b1, on the tap side so the leg node never floats for long; gate at 0 gives |Vgs| = vreg, twice the leg fins
Na3b_sn1 a3b b1 a3b_n1 vss nmos_slvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ switch of leg b1: gate at VDD, strong, as many fins as its legs
Na3b_mp2 a3b_p2 a2 vreg vreg pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ band leg b2: weight 4 of the binary code, at the rail
Na3b_mn2 a3b_n2 a2 vss vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ band leg b2 pull-down, weight 4
Na3b_lp2 a3b_p2 a3 vreg vreg pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ latch leg b2: the latch scales with the band
Na3b_ln2 a3b_n2 a3 vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ latch leg b2 pull-down
Na3b_sp2 a3b b2n a3b_p2 vreg pmos_slvt l=20n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=7.16e-07 pdej=7.16e-07 $ switch of leg b2, on the tap side so the leg node never floats for long; gate at 0 gives |Vgs| = vreg, twice the leg fins
Na3b_sn2 a3b b2 a3b_n2 vss nmos_slvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ switch of leg b2: gate at VDD, strong, as many fins as its legs
Na3b_rd a3b vss vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ off copy of the a0 reset pull-down: same load on every tap
Na3b_ru vreg vss a3b vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ off copy of the a0b reset pull-up: same load on every tap
* tap load: sets the stage delay so that 3.0 GHz falls at vreg 0.35 V in band 3 or 4 at tt
Cd_a0 a0 vss {5f*cscale}
Cd_a1 a1 vss {5f*cscale}
Cd_a2 a2 vss {5f*cscale}
Cd_a3 a3 vss {5f*cscale}
Cd_a0b a0b vss {5f*cscale}
Cd_a1b a1b vss {5f*cscale}
Cd_a2b a2b vss {5f*cscale}
Cd_a3b a3b vss {5f*cscale}
* wire loads: taps, then the other ring nets
Cw_a0 a0 vss {ctap*wtap*cscale}
Cw_a1 a1 vss {ctap*wtap*cscale}
Cw_a2 a2 vss {ctap*wtap*cscale}
Cw_a3 a3 vss {ctap*wtap*cscale}
Cw_a0b a0b vss {ctap*wtap*cscale}
Cw_a1b a1b vss {ctap*wtap*cscale}
Cw_a2b a2b vss {ctap*wtap*cscale}
Cw_a3b a3b vss {ctap*wtap*cscale}
Cw_b0n b0n vss {cw*wring*cscale}
Cw_b1n b1n vss {cw*wring*cscale}
Cw_b2n b2n vss {cw*wring*cscale}
Cw_a0_p0 a0_p0 vss {cw*wring*cscale}
Cw_a0_n0 a0_n0 vss {cw*wring*cscale}
Cw_a0_p1 a0_p1 vss {cw*wring*cscale}
Cw_a0_n1 a0_n1 vss {cw*wring*cscale}
Cw_a0_p2 a0_p2 vss {cw*wring*cscale}
Cw_a0_n2 a0_n2 vss {cw*wring*cscale}
Cw_a1_p0 a1_p0 vss {cw*wring*cscale}
Cw_a1_n0 a1_n0 vss {cw*wring*cscale}
Cw_a1_p1 a1_p1 vss {cw*wring*cscale}
Cw_a1_n1 a1_n1 vss {cw*wring*cscale}
Cw_a1_p2 a1_p2 vss {cw*wring*cscale}
Cw_a1_n2 a1_n2 vss {cw*wring*cscale}
Cw_a2_p0 a2_p0 vss {cw*wring*cscale}
Cw_a2_n0 a2_n0 vss {cw*wring*cscale}
Cw_a2_p1 a2_p1 vss {cw*wring*cscale}
Cw_a2_n1 a2_n1 vss {cw*wring*cscale}
Cw_a2_p2 a2_p2 vss {cw*wring*cscale}
Cw_a2_n2 a2_n2 vss {cw*wring*cscale}
Cw_a3_p0 a3_p0 vss {cw*wring*cscale}
Cw_a3_n0 a3_n0 vss {cw*wring*cscale}
Cw_a3_p1 a3_p1 vss {cw*wring*cscale}
Cw_a3_n1 a3_n1 vss {cw*wring*cscale}
Cw_a3_p2 a3_p2 vss {cw*wring*cscale}
Cw_a3_n2 a3_n2 vss {cw*wring*cscale}
Cw_a0b_p0 a0b_p0 vss {cw*wring*cscale}
Cw_a0b_n0 a0b_n0 vss {cw*wring*cscale}
Cw_a0b_p1 a0b_p1 vss {cw*wring*cscale}
Cw_a0b_n1 a0b_n1 vss {cw*wring*cscale}
Cw_a0b_p2 a0b_p2 vss {cw*wring*cscale}
Cw_a0b_n2 a0b_n2 vss {cw*wring*cscale}
Cw_a1b_p0 a1b_p0 vss {cw*wring*cscale}
Cw_a1b_n0 a1b_n0 vss {cw*wring*cscale}
Cw_a1b_p1 a1b_p1 vss {cw*wring*cscale}
Cw_a1b_n1 a1b_n1 vss {cw*wring*cscale}
Cw_a1b_p2 a1b_p2 vss {cw*wring*cscale}
Cw_a1b_n2 a1b_n2 vss {cw*wring*cscale}
Cw_a2b_p0 a2b_p0 vss {cw*wring*cscale}
Cw_a2b_n0 a2b_n0 vss {cw*wring*cscale}
Cw_a2b_p1 a2b_p1 vss {cw*wring*cscale}
Cw_a2b_n1 a2b_n1 vss {cw*wring*cscale}
Cw_a2b_p2 a2b_p2 vss {cw*wring*cscale}
Cw_a2b_n2 a2b_n2 vss {cw*wring*cscale}
Cw_a3b_p0 a3b_p0 vss {cw*wring*cscale}
Cw_a3b_n0 a3b_n0 vss {cw*wring*cscale}
Cw_a3b_p1 a3b_p1 vss {cw*wring*cscale}
Cw_a3b_n1 a3b_n1 vss {cw*wring*cscale}
Cw_a3b_p2 a3b_p2 vss {cw*wring*cscale}
Cw_a3b_n2 a3b_n2 vss {cw*wring*cscale}
.ends ring
