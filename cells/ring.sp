* ring: four-stage pseudo-differential ring oscillator of the PLL, supplied from the regulator.
*
* Ports: b0 b1 b2  band code, VDD level (0 or VDD), b2 the MSB
*        rst       VDD level, active high: pulls a0 low and a0b high so the ring never starts in its
*                  even (latched) state (the design review, R7)
*        a0..a3    taps at 0, 45, 90, 135 degrees; a0b..a3b at 180 degrees from each
*        vreg      supply from the regulator, about 0.32 to 0.49 V over the Vctrl window (no VDD port)
*        vss       ground
*
* Job: the PLL's oscillator, 2.0 to 3.25 GHz at every corner over vc = 0.20 to 0.50 V, with the
* regulator's law vreg = 0.5*vc + 0.325*VDD; its jitter and its share of the quadrature spread
* small enough for the budgets (the design review, R12 and R13; the architecture, Budgets).
* Budget: 0.3 to 1 mW at 3.0 GHz at tt, at most 2.5 mW. Devices: 198.
*
* Ordering of the taps: each stage is a pair of inverters. Stages 0 to 2 drive a(k+1)b from a(k)
* and a(k+1) from a(k)b, so a(k+1) is a(k) delayed by one stage (45 degrees of the 8-delay
* period). Stage 3 closes the ring crossed: it drives a0 from a3 and a0b from a3b, the one odd
* inversion around the differential loop. Each single-ended path is a loop of eight inverters
* (even), so its static state has a(k) = a(k)b: the cross-coupled latch on each tap pair fights
* that state, and rst forbids it at start-up.
*
* Each tap: a base inverter of 56+56 fins, a latch inverter of 28+28 (half the base), and for each
* band bit a leg of 28/64/128 fins with a latch leg of half its size, both behind that tap's own
* pair of switches (NMOS gated by the bit, PMOS by its complement made at vreg level): no leg node is
* shared between taps, and the latch scales with the band (R7). An ideal tap capacitor and the
* input gates of the two buffers on the tap make the rest of its load: 65 fF and two phbuf pairs
* (80 fins each) on the odd taps, 37.1 fF and two phbufq pairs (320 fins each) on the even taps
* (below). Every tap
* carries the same reset devices (one gated, the others held off). Against the first ring (35 uW
* at 3.0 GHz: too small, R12): 9 to 30 times its fins, 13 times its tap capacitor, 27 times its
* power.
* - Tuning by vreg, range by bands: the ring is not starved (a starving device's 1/f noise would
*   modulate the frequency directly). d ln f / d vreg is 3 to 6 /V at 0.38 to 0.45 V (slvt; the
*   FO4 table gives 4.1 /V at 0.40 V at tt), so Kvco from vc at 3.0 GHz is 4 to 9 GHz/V; the code
*   spans about 2.7 : 1. A band spans about 2 : 1 over the window, so adjacent bands overlap 43 to
*   90 % (the note on band overlap: 20 to 40 % is out of reach with alpha = 0.5).
* - Legs: frequency goes nearly as (base + code x leg); b0 is half the base so that the first step
*   is x1.3 (a x1.5 first step left N = 9 out of reach at ff_hot: the note on the first band step).
* - Noise: white device noise leads behind the loop (1/f 0.13 ps of 0.83 ps at ss_hot), so single
*   devices at 20 nm are kept: a stack of two would halve each device's drive and double the gate
*   load for the same frequency, at a higher power for the same jitter.
* - Matching: a tap's phase moves with the current of the devices that drive it; the spread goes
*   about as 1/sqrt(power) (the first resized ring, 0.47 mW, spread 0.9 degrees an adjacent pair
*   from the ring alone, by per-device sensitivities at tt).
*
* Measured (schematic, pre-layout; vreg from an ideal source standing for the regulator under its
* law; the ring with its eight phase buffers, each on 5 fF and a kit BUFx2 input):
* Tuning: tools/sweep.py --ring CORNER writes tables/ring_CORNER.tsv (every band, vreg 0.30 to
* 0.50 V by 20 mV and the law's points, band 7 also at vc = VDD; ring power from vreg, buffer
* power from VDD). Read at the law's points (vc 0.20 V, VDD/2, 0.50 V), f in GHz:
*   corner   vreg   b0    b1    b2    b3    b4    b5    b6    b7
*   tt      0.328  1.01  1.32  1.68  1.91  2.19  2.38  2.60  2.76
*           0.402  1.56  2.04  2.57  2.93  3.36  3.64  3.98  4.21
*           0.477  2.06  2.69  3.40  3.88  4.43  4.81  5.25  5.55
*   ss_hot  0.316  0.84  1.11  1.41  1.61  1.84  2.00  2.19  2.32
*           0.382  1.17  1.53  1.94  2.22  2.54  2.76  3.02  3.19
*           0.466  1.55  2.03  2.57  2.94  3.37  3.66  4.00  4.23
*   ss_cold 0.316  0.68  0.89  1.14  1.31  1.51  1.64  1.80  1.91
*           0.382  1.10  1.44  1.83  2.10  2.42  2.63  2.88  3.06
*           0.466  1.60  2.10  2.67  3.05  3.51  3.82  4.19  4.44
*   ff_cold 0.339  1.32  1.72  2.17  2.47  2.82  3.05  3.33  3.52
*           0.423  2.12  2.74  3.45  3.92  4.47  4.83  5.27  5.56
*           0.489  2.67  3.46  4.35  4.94  5.63  6.09  6.63  6.99
*   ff_hot  0.339  1.52  1.98  2.48  2.82  3.20  3.46  3.76  3.97
*           0.423  2.12  2.75  3.45  3.91  4.45  4.80  5.22  5.50
*           0.489  2.55  3.30  4.14  4.69  5.34  5.76  6.26  6.60
* Band plan (the same sweep; the search at the VDD/2 hold as the controller makes it):
*   corner   b0 at vc 0.20 / 0.31*VDD   b7 at vc 0.50 / 0.68*VDD   b7 at vc=VDD   overlap   N = 12: band, vc, Kvco from vc
*   tt       1.01 / 1.07 GHz            5.55 / 5.35 GHz            7.05 GHz       54-89 %   3, 0.360 V, 6.5 GHz/V
*   ss_hot   0.84 / 0.86                4.23 / 3.95                5.13           48-88 %   6, 0.330 V, 6.2
*   ss_cold  0.68 / 0.70                4.44 / 4.06                5.62           59-90 %   7, 0.326 V, 8.7
*   ff_cold  1.32 / 1.46                6.99 / 6.99                9.01           55-89 %   1, 0.413 V, 5.5
*   ff_hot   1.52 / 1.62                6.60 / 6.59                8.20           43-87 %   1, 0.426 V, 4.2
*   (the tables after the phase buffers' biased rebuild, run again at every corner with the buffers'
*   bias line at its operating point: the note on the ring group's decks and the bias line)
*   Limits 2.0 / 1.93 and 3.25 / 3.36 GHz: least margins 16 % below 1.93 GHz (ff_hot) and 18 %
*   above 3.36 GHz (ss_hot). Frequency rises with vreg in every band and with the code at every
*   vreg at every corner. Every N*250 MHz, N = 8..13, lies inside the window of the band that the
*   search picks, with at least 74 mV of vc to spare (ff_hot, N = 12; 20 mV asked). 3.0 GHz falls
*   at vreg 0.38 to 0.45 V.
* Power at 3.0 GHz, tt (mirquad.mismatch run, band 3 at vreg 0.407 V): ring 0.96 mW from vreg
*   (2.35 mA); 0.98 to 1.12 mW at the other corners at their 3.0 GHz points (the tables).
* Jitter, estimated (mirquad.ringnoise: 32 charge kicks into a0 for the impulse sensitivity,
*   .noise at 32 bias points of one cycle; the model cards' noise section is empty, so BSIM-CMG's
*   default noise parameters apply), free-running ring at 3.0 GHz; integrated 10 kHz to 100 MHz
*   behind the planned type-2 loop (crossover 5.5 MHz, zero 0.93 MHz, poles 32.5 and 160 MHz):
*   ss_hot band 6, vreg 0.384 V: 0.83 ps (white 0.82, 1/f 0.13); S_phi -91.2 dB rad^2/Hz at 1 MHz
*   ss_cold band 7, vreg 0.381 V: 0.75 ps (white 0.74, 1/f 0.14); -92.0 dB rad^2/Hz at 1 MHz
*   (the first ring, ss_hot band 7 at vreg 0.428 V, 3.0 GHz, 88 uW: 2.90 ps). Budget 2 ps.
* Quadrature at tt, 3.0 GHz (mirquad.mismatch, band 3 at vreg 0.407 V, ring and buffers):
*   no mismatch: every adjacent pair within 0.001 degree of 90
*   +10 mV of delvtrand on Na0_mn: ph90 - ph0 +0.16 degree, ph180 - ph0 -0.30 (the first ring,
*   6 fins: +0.26 / -0.54 at 3.0 GHz, band 4, vreg 0.387 V; +0.30 / -0.60 at the design review's
*   point, band 4, vreg 0.35 V, where the review read 0.33 and 0.63)
*   seeds 1 to 4, delvtrand on every device of the ring and the eight buffers: worst adjacent pair
*   -0.91, +0.28, +1.25, -0.80 degrees; rms of the 16 pairs 0.64 degree
* Start-up (benches/dev/ring_tb.sp part 2, every corner; R7): all nodes at 0 with no .ic, vreg
*   ramped in 2 ns to its level at vc 0.20 V and at the VDD/2 hold with rst held high, rst
*   released at 2.2 ns: the ring oscillates in band 0 and in band 7 at both levels at tt, ss_hot,
*   ss_cold, ff_cold and ff_hot (a0 - a0b swings twice vreg peak to peak by 7 ns).
*   Part 1 of the same deck (bands 0 and 7 at vc 0.20 V, VDD/2, 0.50 V) agrees with the tables
*   within 0.5 %.
* Not run: the ring with the regulator (its cell is being rebuilt to the law above); the quadrature
* seeds at corners other than tt and past seed 4; jitter at corners other than ss_hot and ss_cold;
* doubled wire loads except the two range points below; the ring's highest frequency against
* the divider (R9: band 7 at vc = VDD is 9.03 GHz at ff_cold).
* Doubled wire loads (wring = wtap = 2; tools/sweep.py -P): band 0 at the lower reach tap 1.66 GHz
*   at ff_hot (1.67 with single loads), band 7 at the upper tap 3.97 GHz at ss_cold (4.00); not
*   run at the other corners.
*
.subckt ring b0 b1 b2 rst a0 a1 a2 a3 a0b a1b a2b a3b vreg vss
* band-bit complements at vreg level: 0 when b = 1, vreg when b = 0 (gates of the PMOS leg switches)
Nbi0p b0n b0 vreg vreg pmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07 $ complement of b0, static: 8 fins charge the 8 switch gates (672 fins) in about 1 ns (estimate)
Nbi0n b0n b0 vss vss nmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07 $ input at VDD level overdrives it; as its pull-up
Nbi1p b1n b1 vreg vreg pmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07 $ complement of b1, static: 8 fins charge the 8 switch gates (1536 fins) in about 1 ns (estimate)
Nbi1n b1n b1 vss vss nmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07 $ input at VDD level overdrives it; as its pull-up
Nbi2p b2n b2 vreg vreg pmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07 $ complement of b2, static: 8 fins charge the 8 switch gates (3072 fins) in about 1 ns (estimate)
Nbi2n b2n b2 vss vss nmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07 $ input at VDD level overdrives it; as its pull-up
* ---- tap a0: main inverter from a3, latch from a0b, band legs, reset devices
Na0_mp a0 a3 vreg vreg pmos_slvt l=20n nfin=56 asej=5.141e-14 adej=5.141e-14 psej=3.092e-06 pdej=3.092e-06 $ base pull-up: band 0's drive; 56 fins for matching (30/sqrt(56) = 4.0 mV) and noise at about 1 mW
Na0_mn a0 a3 vss vss nmos_slvt l=20n nfin=56 asej=5.141e-14 adej=5.141e-14 psej=3.092e-06 pdej=3.092e-06 $ base pull-down, fins as the pull-up (the latch restores the halves' symmetry)
Na0_lp a0 a0b vreg vreg pmos_slvt l=20n nfin=28 asej=2.57e-14 adej=2.57e-14 psej=1.58e-06 pdej=1.58e-06 $ latch: half the base keeps the pair apart and still lets it switch
Na0_ln a0 a0b vss vss nmos_slvt l=20n nfin=28 asej=2.57e-14 adej=2.57e-14 psej=1.58e-06 pdej=1.58e-06 $ latch pull-down, half the base
Na0_mp0 a0_p0 a3 vreg vreg pmos_slvt l=20n nfin=28 asej=2.57e-14 adej=2.57e-14 psej=1.58e-06 pdej=1.58e-06 $ band leg b0, code weight 1: 28 fins; half the base, so band 0 to 1 is x1.3 (a x1.5 first step left N = 9 out of reach at ff_hot)
Na0_mn0 a0_n0 a3 vss vss nmos_slvt l=20n nfin=28 asej=2.57e-14 adej=2.57e-14 psej=1.58e-06 pdej=1.58e-06 $ band leg b0 pull-down, weight 1
Na0_lp0 a0_p0 a0b vreg vreg pmos_slvt l=20n nfin=14 asej=1.285e-14 adej=1.285e-14 psej=8.24e-07 pdej=8.24e-07 $ latch leg b0: half its leg, so the latch scales with the band (R7)
Na0_ln0 a0_n0 a0b vss vss nmos_slvt l=20n nfin=14 asej=1.285e-14 adej=1.285e-14 psej=8.24e-07 pdej=8.24e-07 $ latch leg b0 pull-down
Na0_sp0 a0 b0n a0_p0 vreg pmos_slvt l=20n nfin=84 asej=7.711e-14 adej=7.711e-14 psej=4.604e-06 pdej=4.604e-06 $ leg switch on the tap side (the leg node never floats for long); gate at 0 gives |Vgs| = vreg: twice its legs' fins
Na0_sn0 a0 b0 a0_n0 vss nmos_slvt l=20n nfin=42 asej=3.856e-14 adej=3.856e-14 psej=2.336e-06 pdej=2.336e-06 $ leg switch, gate at VDD: as many fins as its legs
Na0_mp1 a0_p1 a3 vreg vreg pmos_slvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=3.524e-06 pdej=3.524e-06 $ band leg b1, code weight 2: 64 fins; a little over twice b0 to even the steps (code 2 to 3 x1.2)
Na0_mn1 a0_n1 a3 vss vss nmos_slvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=3.524e-06 pdej=3.524e-06 $ band leg b1 pull-down, weight 2
Na0_lp1 a0_p1 a0b vreg vreg pmos_slvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06 $ latch leg b1: half its leg, so the latch scales with the band (R7)
Na0_ln1 a0_n1 a0b vss vss nmos_slvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06 $ latch leg b1 pull-down
Na0_sp1 a0 b1n a0_p1 vreg pmos_slvt l=20n nfin=192 asej=1.763e-13 adej=1.763e-13 psej=1.044e-05 pdej=1.044e-05 $ leg switch on the tap side (the leg node never floats for long); gate at 0 gives |Vgs| = vreg: twice its legs' fins
Na0_sn1 a0 b1 a0_n1 vss nmos_slvt l=20n nfin=96 asej=8.813e-14 adej=8.813e-14 psej=5.252e-06 pdej=5.252e-06 $ leg switch, gate at VDD: as many fins as its legs
Na0_mp2 a0_p2 a3 vreg vreg pmos_slvt l=20n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=6.98e-06 pdej=6.98e-06 $ band leg b2, code weight 4: 128 fins; twice b1: all legs on give about 2.7 x band 0's frequency at every vreg
Na0_mn2 a0_n2 a3 vss vss nmos_slvt l=20n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=6.98e-06 pdej=6.98e-06 $ band leg b2 pull-down, weight 4
Na0_lp2 a0_p2 a0b vreg vreg pmos_slvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=3.524e-06 pdej=3.524e-06 $ latch leg b2: half its leg, so the latch scales with the band (R7)
Na0_ln2 a0_n2 a0b vss vss nmos_slvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=3.524e-06 pdej=3.524e-06 $ latch leg b2 pull-down
Na0_sp2 a0 b2n a0_p2 vreg pmos_slvt l=20n nfin=384 asej=3.525e-13 adej=3.525e-13 psej=2.08e-05 pdej=2.08e-05 $ leg switch on the tap side (the leg node never floats for long); gate at 0 gives |Vgs| = vreg: twice its legs' fins
Na0_sn2 a0 b2 a0_n2 vss nmos_slvt l=20n nfin=192 asej=1.763e-13 adej=1.763e-13 psej=1.044e-05 pdej=1.044e-05 $ leg switch, gate at VDD: as many fins as its legs
Na0_rd a0 rst vss vss nmos_slvt l=20n nfin=40 asej=3.672e-14 adej=3.672e-14 psej=2.228e-06 pdej=2.228e-06 $ reset: pulls a0 low, gate at VDD; a tenth of band 7's pull-up fins on the tap, as in the first ring
Na0_ru vreg vss a0 vss nmos_slvt l=20n nfin=40 asej=3.672e-14 adej=3.672e-14 psej=2.228e-06 pdej=2.228e-06 $ off copy of a0b's reset pull-up: the same load on every tap
* ---- tap a1: main inverter from a0b, latch from a1b, band legs, reset devices
Na1_mp a1 a0b vreg vreg pmos_slvt l=20n nfin=56 asej=5.141e-14 adej=5.141e-14 psej=3.092e-06 pdej=3.092e-06 $ base pull-up: band 0's drive; 56 fins for matching (30/sqrt(56) = 4.0 mV) and noise at about 1 mW
Na1_mn a1 a0b vss vss nmos_slvt l=20n nfin=56 asej=5.141e-14 adej=5.141e-14 psej=3.092e-06 pdej=3.092e-06 $ base pull-down, fins as the pull-up (the latch restores the halves' symmetry)
Na1_lp a1 a1b vreg vreg pmos_slvt l=20n nfin=28 asej=2.57e-14 adej=2.57e-14 psej=1.58e-06 pdej=1.58e-06 $ latch: half the base keeps the pair apart and still lets it switch
Na1_ln a1 a1b vss vss nmos_slvt l=20n nfin=28 asej=2.57e-14 adej=2.57e-14 psej=1.58e-06 pdej=1.58e-06 $ latch pull-down, half the base
Na1_mp0 a1_p0 a0b vreg vreg pmos_slvt l=20n nfin=28 asej=2.57e-14 adej=2.57e-14 psej=1.58e-06 pdej=1.58e-06 $ band leg b0, code weight 1: 28 fins; half the base, so band 0 to 1 is x1.3 (a x1.5 first step left N = 9 out of reach at ff_hot)
Na1_mn0 a1_n0 a0b vss vss nmos_slvt l=20n nfin=28 asej=2.57e-14 adej=2.57e-14 psej=1.58e-06 pdej=1.58e-06 $ band leg b0 pull-down, weight 1
Na1_lp0 a1_p0 a1b vreg vreg pmos_slvt l=20n nfin=14 asej=1.285e-14 adej=1.285e-14 psej=8.24e-07 pdej=8.24e-07 $ latch leg b0: half its leg, so the latch scales with the band (R7)
Na1_ln0 a1_n0 a1b vss vss nmos_slvt l=20n nfin=14 asej=1.285e-14 adej=1.285e-14 psej=8.24e-07 pdej=8.24e-07 $ latch leg b0 pull-down
Na1_sp0 a1 b0n a1_p0 vreg pmos_slvt l=20n nfin=84 asej=7.711e-14 adej=7.711e-14 psej=4.604e-06 pdej=4.604e-06 $ leg switch on the tap side (the leg node never floats for long); gate at 0 gives |Vgs| = vreg: twice its legs' fins
Na1_sn0 a1 b0 a1_n0 vss nmos_slvt l=20n nfin=42 asej=3.856e-14 adej=3.856e-14 psej=2.336e-06 pdej=2.336e-06 $ leg switch, gate at VDD: as many fins as its legs
Na1_mp1 a1_p1 a0b vreg vreg pmos_slvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=3.524e-06 pdej=3.524e-06 $ band leg b1, code weight 2: 64 fins; a little over twice b0 to even the steps (code 2 to 3 x1.2)
Na1_mn1 a1_n1 a0b vss vss nmos_slvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=3.524e-06 pdej=3.524e-06 $ band leg b1 pull-down, weight 2
Na1_lp1 a1_p1 a1b vreg vreg pmos_slvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06 $ latch leg b1: half its leg, so the latch scales with the band (R7)
Na1_ln1 a1_n1 a1b vss vss nmos_slvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06 $ latch leg b1 pull-down
Na1_sp1 a1 b1n a1_p1 vreg pmos_slvt l=20n nfin=192 asej=1.763e-13 adej=1.763e-13 psej=1.044e-05 pdej=1.044e-05 $ leg switch on the tap side (the leg node never floats for long); gate at 0 gives |Vgs| = vreg: twice its legs' fins
Na1_sn1 a1 b1 a1_n1 vss nmos_slvt l=20n nfin=96 asej=8.813e-14 adej=8.813e-14 psej=5.252e-06 pdej=5.252e-06 $ leg switch, gate at VDD: as many fins as its legs
Na1_mp2 a1_p2 a0b vreg vreg pmos_slvt l=20n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=6.98e-06 pdej=6.98e-06 $ band leg b2, code weight 4: 128 fins; twice b1: all legs on give about 2.7 x band 0's frequency at every vreg
Na1_mn2 a1_n2 a0b vss vss nmos_slvt l=20n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=6.98e-06 pdej=6.98e-06 $ band leg b2 pull-down, weight 4
Na1_lp2 a1_p2 a1b vreg vreg pmos_slvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=3.524e-06 pdej=3.524e-06 $ latch leg b2: half its leg, so the latch scales with the band (R7)
Na1_ln2 a1_n2 a1b vss vss nmos_slvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=3.524e-06 pdej=3.524e-06 $ latch leg b2 pull-down
Na1_sp2 a1 b2n a1_p2 vreg pmos_slvt l=20n nfin=384 asej=3.525e-13 adej=3.525e-13 psej=2.08e-05 pdej=2.08e-05 $ leg switch on the tap side (the leg node never floats for long); gate at 0 gives |Vgs| = vreg: twice its legs' fins
Na1_sn2 a1 b2 a1_n2 vss nmos_slvt l=20n nfin=192 asej=1.763e-13 adej=1.763e-13 psej=1.044e-05 pdej=1.044e-05 $ leg switch, gate at VDD: as many fins as its legs
Na1_rd a1 vss vss vss nmos_slvt l=20n nfin=40 asej=3.672e-14 adej=3.672e-14 psej=2.228e-06 pdej=2.228e-06 $ off copy of a0's reset pull-down: the same load on every tap
Na1_ru vreg vss a1 vss nmos_slvt l=20n nfin=40 asej=3.672e-14 adej=3.672e-14 psej=2.228e-06 pdej=2.228e-06 $ off copy of a0b's reset pull-up: the same load on every tap
* ---- tap a2: main inverter from a1b, latch from a2b, band legs, reset devices
Na2_mp a2 a1b vreg vreg pmos_slvt l=20n nfin=56 asej=5.141e-14 adej=5.141e-14 psej=3.092e-06 pdej=3.092e-06 $ base pull-up: band 0's drive; 56 fins for matching (30/sqrt(56) = 4.0 mV) and noise at about 1 mW
Na2_mn a2 a1b vss vss nmos_slvt l=20n nfin=56 asej=5.141e-14 adej=5.141e-14 psej=3.092e-06 pdej=3.092e-06 $ base pull-down, fins as the pull-up (the latch restores the halves' symmetry)
Na2_lp a2 a2b vreg vreg pmos_slvt l=20n nfin=28 asej=2.57e-14 adej=2.57e-14 psej=1.58e-06 pdej=1.58e-06 $ latch: half the base keeps the pair apart and still lets it switch
Na2_ln a2 a2b vss vss nmos_slvt l=20n nfin=28 asej=2.57e-14 adej=2.57e-14 psej=1.58e-06 pdej=1.58e-06 $ latch pull-down, half the base
Na2_mp0 a2_p0 a1b vreg vreg pmos_slvt l=20n nfin=28 asej=2.57e-14 adej=2.57e-14 psej=1.58e-06 pdej=1.58e-06 $ band leg b0, code weight 1: 28 fins; half the base, so band 0 to 1 is x1.3 (a x1.5 first step left N = 9 out of reach at ff_hot)
Na2_mn0 a2_n0 a1b vss vss nmos_slvt l=20n nfin=28 asej=2.57e-14 adej=2.57e-14 psej=1.58e-06 pdej=1.58e-06 $ band leg b0 pull-down, weight 1
Na2_lp0 a2_p0 a2b vreg vreg pmos_slvt l=20n nfin=14 asej=1.285e-14 adej=1.285e-14 psej=8.24e-07 pdej=8.24e-07 $ latch leg b0: half its leg, so the latch scales with the band (R7)
Na2_ln0 a2_n0 a2b vss vss nmos_slvt l=20n nfin=14 asej=1.285e-14 adej=1.285e-14 psej=8.24e-07 pdej=8.24e-07 $ latch leg b0 pull-down
Na2_sp0 a2 b0n a2_p0 vreg pmos_slvt l=20n nfin=84 asej=7.711e-14 adej=7.711e-14 psej=4.604e-06 pdej=4.604e-06 $ leg switch on the tap side (the leg node never floats for long); gate at 0 gives |Vgs| = vreg: twice its legs' fins
Na2_sn0 a2 b0 a2_n0 vss nmos_slvt l=20n nfin=42 asej=3.856e-14 adej=3.856e-14 psej=2.336e-06 pdej=2.336e-06 $ leg switch, gate at VDD: as many fins as its legs
Na2_mp1 a2_p1 a1b vreg vreg pmos_slvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=3.524e-06 pdej=3.524e-06 $ band leg b1, code weight 2: 64 fins; a little over twice b0 to even the steps (code 2 to 3 x1.2)
Na2_mn1 a2_n1 a1b vss vss nmos_slvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=3.524e-06 pdej=3.524e-06 $ band leg b1 pull-down, weight 2
Na2_lp1 a2_p1 a2b vreg vreg pmos_slvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06 $ latch leg b1: half its leg, so the latch scales with the band (R7)
Na2_ln1 a2_n1 a2b vss vss nmos_slvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06 $ latch leg b1 pull-down
Na2_sp1 a2 b1n a2_p1 vreg pmos_slvt l=20n nfin=192 asej=1.763e-13 adej=1.763e-13 psej=1.044e-05 pdej=1.044e-05 $ leg switch on the tap side (the leg node never floats for long); gate at 0 gives |Vgs| = vreg: twice its legs' fins
Na2_sn1 a2 b1 a2_n1 vss nmos_slvt l=20n nfin=96 asej=8.813e-14 adej=8.813e-14 psej=5.252e-06 pdej=5.252e-06 $ leg switch, gate at VDD: as many fins as its legs
Na2_mp2 a2_p2 a1b vreg vreg pmos_slvt l=20n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=6.98e-06 pdej=6.98e-06 $ band leg b2, code weight 4: 128 fins; twice b1: all legs on give about 2.7 x band 0's frequency at every vreg
Na2_mn2 a2_n2 a1b vss vss nmos_slvt l=20n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=6.98e-06 pdej=6.98e-06 $ band leg b2 pull-down, weight 4
Na2_lp2 a2_p2 a2b vreg vreg pmos_slvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=3.524e-06 pdej=3.524e-06 $ latch leg b2: half its leg, so the latch scales with the band (R7)
Na2_ln2 a2_n2 a2b vss vss nmos_slvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=3.524e-06 pdej=3.524e-06 $ latch leg b2 pull-down
Na2_sp2 a2 b2n a2_p2 vreg pmos_slvt l=20n nfin=384 asej=3.525e-13 adej=3.525e-13 psej=2.08e-05 pdej=2.08e-05 $ leg switch on the tap side (the leg node never floats for long); gate at 0 gives |Vgs| = vreg: twice its legs' fins
Na2_sn2 a2 b2 a2_n2 vss nmos_slvt l=20n nfin=192 asej=1.763e-13 adej=1.763e-13 psej=1.044e-05 pdej=1.044e-05 $ leg switch, gate at VDD: as many fins as its legs
Na2_rd a2 vss vss vss nmos_slvt l=20n nfin=40 asej=3.672e-14 adej=3.672e-14 psej=2.228e-06 pdej=2.228e-06 $ off copy of a0's reset pull-down: the same load on every tap
Na2_ru vreg vss a2 vss nmos_slvt l=20n nfin=40 asej=3.672e-14 adej=3.672e-14 psej=2.228e-06 pdej=2.228e-06 $ off copy of a0b's reset pull-up: the same load on every tap
* ---- tap a3: main inverter from a2b, latch from a3b, band legs, reset devices
Na3_mp a3 a2b vreg vreg pmos_slvt l=20n nfin=56 asej=5.141e-14 adej=5.141e-14 psej=3.092e-06 pdej=3.092e-06 $ base pull-up: band 0's drive; 56 fins for matching (30/sqrt(56) = 4.0 mV) and noise at about 1 mW
Na3_mn a3 a2b vss vss nmos_slvt l=20n nfin=56 asej=5.141e-14 adej=5.141e-14 psej=3.092e-06 pdej=3.092e-06 $ base pull-down, fins as the pull-up (the latch restores the halves' symmetry)
Na3_lp a3 a3b vreg vreg pmos_slvt l=20n nfin=28 asej=2.57e-14 adej=2.57e-14 psej=1.58e-06 pdej=1.58e-06 $ latch: half the base keeps the pair apart and still lets it switch
Na3_ln a3 a3b vss vss nmos_slvt l=20n nfin=28 asej=2.57e-14 adej=2.57e-14 psej=1.58e-06 pdej=1.58e-06 $ latch pull-down, half the base
Na3_mp0 a3_p0 a2b vreg vreg pmos_slvt l=20n nfin=28 asej=2.57e-14 adej=2.57e-14 psej=1.58e-06 pdej=1.58e-06 $ band leg b0, code weight 1: 28 fins; half the base, so band 0 to 1 is x1.3 (a x1.5 first step left N = 9 out of reach at ff_hot)
Na3_mn0 a3_n0 a2b vss vss nmos_slvt l=20n nfin=28 asej=2.57e-14 adej=2.57e-14 psej=1.58e-06 pdej=1.58e-06 $ band leg b0 pull-down, weight 1
Na3_lp0 a3_p0 a3b vreg vreg pmos_slvt l=20n nfin=14 asej=1.285e-14 adej=1.285e-14 psej=8.24e-07 pdej=8.24e-07 $ latch leg b0: half its leg, so the latch scales with the band (R7)
Na3_ln0 a3_n0 a3b vss vss nmos_slvt l=20n nfin=14 asej=1.285e-14 adej=1.285e-14 psej=8.24e-07 pdej=8.24e-07 $ latch leg b0 pull-down
Na3_sp0 a3 b0n a3_p0 vreg pmos_slvt l=20n nfin=84 asej=7.711e-14 adej=7.711e-14 psej=4.604e-06 pdej=4.604e-06 $ leg switch on the tap side (the leg node never floats for long); gate at 0 gives |Vgs| = vreg: twice its legs' fins
Na3_sn0 a3 b0 a3_n0 vss nmos_slvt l=20n nfin=42 asej=3.856e-14 adej=3.856e-14 psej=2.336e-06 pdej=2.336e-06 $ leg switch, gate at VDD: as many fins as its legs
Na3_mp1 a3_p1 a2b vreg vreg pmos_slvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=3.524e-06 pdej=3.524e-06 $ band leg b1, code weight 2: 64 fins; a little over twice b0 to even the steps (code 2 to 3 x1.2)
Na3_mn1 a3_n1 a2b vss vss nmos_slvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=3.524e-06 pdej=3.524e-06 $ band leg b1 pull-down, weight 2
Na3_lp1 a3_p1 a3b vreg vreg pmos_slvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06 $ latch leg b1: half its leg, so the latch scales with the band (R7)
Na3_ln1 a3_n1 a3b vss vss nmos_slvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06 $ latch leg b1 pull-down
Na3_sp1 a3 b1n a3_p1 vreg pmos_slvt l=20n nfin=192 asej=1.763e-13 adej=1.763e-13 psej=1.044e-05 pdej=1.044e-05 $ leg switch on the tap side (the leg node never floats for long); gate at 0 gives |Vgs| = vreg: twice its legs' fins
Na3_sn1 a3 b1 a3_n1 vss nmos_slvt l=20n nfin=96 asej=8.813e-14 adej=8.813e-14 psej=5.252e-06 pdej=5.252e-06 $ leg switch, gate at VDD: as many fins as its legs
Na3_mp2 a3_p2 a2b vreg vreg pmos_slvt l=20n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=6.98e-06 pdej=6.98e-06 $ band leg b2, code weight 4: 128 fins; twice b1: all legs on give about 2.7 x band 0's frequency at every vreg
Na3_mn2 a3_n2 a2b vss vss nmos_slvt l=20n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=6.98e-06 pdej=6.98e-06 $ band leg b2 pull-down, weight 4
Na3_lp2 a3_p2 a3b vreg vreg pmos_slvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=3.524e-06 pdej=3.524e-06 $ latch leg b2: half its leg, so the latch scales with the band (R7)
Na3_ln2 a3_n2 a3b vss vss nmos_slvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=3.524e-06 pdej=3.524e-06 $ latch leg b2 pull-down
Na3_sp2 a3 b2n a3_p2 vreg pmos_slvt l=20n nfin=384 asej=3.525e-13 adej=3.525e-13 psej=2.08e-05 pdej=2.08e-05 $ leg switch on the tap side (the leg node never floats for long); gate at 0 gives |Vgs| = vreg: twice its legs' fins
Na3_sn2 a3 b2 a3_n2 vss nmos_slvt l=20n nfin=192 asej=1.763e-13 adej=1.763e-13 psej=1.044e-05 pdej=1.044e-05 $ leg switch, gate at VDD: as many fins as its legs
Na3_rd a3 vss vss vss nmos_slvt l=20n nfin=40 asej=3.672e-14 adej=3.672e-14 psej=2.228e-06 pdej=2.228e-06 $ off copy of a0's reset pull-down: the same load on every tap
Na3_ru vreg vss a3 vss nmos_slvt l=20n nfin=40 asej=3.672e-14 adej=3.672e-14 psej=2.228e-06 pdej=2.228e-06 $ off copy of a0b's reset pull-up: the same load on every tap
* ---- tap a0b: main inverter from a3b, latch from a0, band legs, reset devices
Na0b_mp a0b a3b vreg vreg pmos_slvt l=20n nfin=56 asej=5.141e-14 adej=5.141e-14 psej=3.092e-06 pdej=3.092e-06 $ base pull-up: band 0's drive; 56 fins for matching (30/sqrt(56) = 4.0 mV) and noise at about 1 mW
Na0b_mn a0b a3b vss vss nmos_slvt l=20n nfin=56 asej=5.141e-14 adej=5.141e-14 psej=3.092e-06 pdej=3.092e-06 $ base pull-down, fins as the pull-up (the latch restores the halves' symmetry)
Na0b_lp a0b a0 vreg vreg pmos_slvt l=20n nfin=28 asej=2.57e-14 adej=2.57e-14 psej=1.58e-06 pdej=1.58e-06 $ latch: half the base keeps the pair apart and still lets it switch
Na0b_ln a0b a0 vss vss nmos_slvt l=20n nfin=28 asej=2.57e-14 adej=2.57e-14 psej=1.58e-06 pdej=1.58e-06 $ latch pull-down, half the base
Na0b_mp0 a0b_p0 a3b vreg vreg pmos_slvt l=20n nfin=28 asej=2.57e-14 adej=2.57e-14 psej=1.58e-06 pdej=1.58e-06 $ band leg b0, code weight 1: 28 fins; half the base, so band 0 to 1 is x1.3 (a x1.5 first step left N = 9 out of reach at ff_hot)
Na0b_mn0 a0b_n0 a3b vss vss nmos_slvt l=20n nfin=28 asej=2.57e-14 adej=2.57e-14 psej=1.58e-06 pdej=1.58e-06 $ band leg b0 pull-down, weight 1
Na0b_lp0 a0b_p0 a0 vreg vreg pmos_slvt l=20n nfin=14 asej=1.285e-14 adej=1.285e-14 psej=8.24e-07 pdej=8.24e-07 $ latch leg b0: half its leg, so the latch scales with the band (R7)
Na0b_ln0 a0b_n0 a0 vss vss nmos_slvt l=20n nfin=14 asej=1.285e-14 adej=1.285e-14 psej=8.24e-07 pdej=8.24e-07 $ latch leg b0 pull-down
Na0b_sp0 a0b b0n a0b_p0 vreg pmos_slvt l=20n nfin=84 asej=7.711e-14 adej=7.711e-14 psej=4.604e-06 pdej=4.604e-06 $ leg switch on the tap side (the leg node never floats for long); gate at 0 gives |Vgs| = vreg: twice its legs' fins
Na0b_sn0 a0b b0 a0b_n0 vss nmos_slvt l=20n nfin=42 asej=3.856e-14 adej=3.856e-14 psej=2.336e-06 pdej=2.336e-06 $ leg switch, gate at VDD: as many fins as its legs
Na0b_mp1 a0b_p1 a3b vreg vreg pmos_slvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=3.524e-06 pdej=3.524e-06 $ band leg b1, code weight 2: 64 fins; a little over twice b0 to even the steps (code 2 to 3 x1.2)
Na0b_mn1 a0b_n1 a3b vss vss nmos_slvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=3.524e-06 pdej=3.524e-06 $ band leg b1 pull-down, weight 2
Na0b_lp1 a0b_p1 a0 vreg vreg pmos_slvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06 $ latch leg b1: half its leg, so the latch scales with the band (R7)
Na0b_ln1 a0b_n1 a0 vss vss nmos_slvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06 $ latch leg b1 pull-down
Na0b_sp1 a0b b1n a0b_p1 vreg pmos_slvt l=20n nfin=192 asej=1.763e-13 adej=1.763e-13 psej=1.044e-05 pdej=1.044e-05 $ leg switch on the tap side (the leg node never floats for long); gate at 0 gives |Vgs| = vreg: twice its legs' fins
Na0b_sn1 a0b b1 a0b_n1 vss nmos_slvt l=20n nfin=96 asej=8.813e-14 adej=8.813e-14 psej=5.252e-06 pdej=5.252e-06 $ leg switch, gate at VDD: as many fins as its legs
Na0b_mp2 a0b_p2 a3b vreg vreg pmos_slvt l=20n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=6.98e-06 pdej=6.98e-06 $ band leg b2, code weight 4: 128 fins; twice b1: all legs on give about 2.7 x band 0's frequency at every vreg
Na0b_mn2 a0b_n2 a3b vss vss nmos_slvt l=20n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=6.98e-06 pdej=6.98e-06 $ band leg b2 pull-down, weight 4
Na0b_lp2 a0b_p2 a0 vreg vreg pmos_slvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=3.524e-06 pdej=3.524e-06 $ latch leg b2: half its leg, so the latch scales with the band (R7)
Na0b_ln2 a0b_n2 a0 vss vss nmos_slvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=3.524e-06 pdej=3.524e-06 $ latch leg b2 pull-down
Na0b_sp2 a0b b2n a0b_p2 vreg pmos_slvt l=20n nfin=384 asej=3.525e-13 adej=3.525e-13 psej=2.08e-05 pdej=2.08e-05 $ leg switch on the tap side (the leg node never floats for long); gate at 0 gives |Vgs| = vreg: twice its legs' fins
Na0b_sn2 a0b b2 a0b_n2 vss nmos_slvt l=20n nfin=192 asej=1.763e-13 adej=1.763e-13 psej=1.044e-05 pdej=1.044e-05 $ leg switch, gate at VDD: as many fins as its legs
Na0b_rd a0b vss vss vss nmos_slvt l=20n nfin=40 asej=3.672e-14 adej=3.672e-14 psej=2.228e-06 pdej=2.228e-06 $ off copy of a0's reset pull-down: the same load on every tap
Na0b_ru vreg rst a0b vss nmos_slvt l=20n nfin=40 asej=3.672e-14 adej=3.672e-14 psej=2.228e-06 pdej=2.228e-06 $ reset: pulls a0b toward vreg (NMOS, gate at VDD)
* ---- tap a1b: main inverter from a0, latch from a1, band legs, reset devices
Na1b_mp a1b a0 vreg vreg pmos_slvt l=20n nfin=56 asej=5.141e-14 adej=5.141e-14 psej=3.092e-06 pdej=3.092e-06 $ base pull-up: band 0's drive; 56 fins for matching (30/sqrt(56) = 4.0 mV) and noise at about 1 mW
Na1b_mn a1b a0 vss vss nmos_slvt l=20n nfin=56 asej=5.141e-14 adej=5.141e-14 psej=3.092e-06 pdej=3.092e-06 $ base pull-down, fins as the pull-up (the latch restores the halves' symmetry)
Na1b_lp a1b a1 vreg vreg pmos_slvt l=20n nfin=28 asej=2.57e-14 adej=2.57e-14 psej=1.58e-06 pdej=1.58e-06 $ latch: half the base keeps the pair apart and still lets it switch
Na1b_ln a1b a1 vss vss nmos_slvt l=20n nfin=28 asej=2.57e-14 adej=2.57e-14 psej=1.58e-06 pdej=1.58e-06 $ latch pull-down, half the base
Na1b_mp0 a1b_p0 a0 vreg vreg pmos_slvt l=20n nfin=28 asej=2.57e-14 adej=2.57e-14 psej=1.58e-06 pdej=1.58e-06 $ band leg b0, code weight 1: 28 fins; half the base, so band 0 to 1 is x1.3 (a x1.5 first step left N = 9 out of reach at ff_hot)
Na1b_mn0 a1b_n0 a0 vss vss nmos_slvt l=20n nfin=28 asej=2.57e-14 adej=2.57e-14 psej=1.58e-06 pdej=1.58e-06 $ band leg b0 pull-down, weight 1
Na1b_lp0 a1b_p0 a1 vreg vreg pmos_slvt l=20n nfin=14 asej=1.285e-14 adej=1.285e-14 psej=8.24e-07 pdej=8.24e-07 $ latch leg b0: half its leg, so the latch scales with the band (R7)
Na1b_ln0 a1b_n0 a1 vss vss nmos_slvt l=20n nfin=14 asej=1.285e-14 adej=1.285e-14 psej=8.24e-07 pdej=8.24e-07 $ latch leg b0 pull-down
Na1b_sp0 a1b b0n a1b_p0 vreg pmos_slvt l=20n nfin=84 asej=7.711e-14 adej=7.711e-14 psej=4.604e-06 pdej=4.604e-06 $ leg switch on the tap side (the leg node never floats for long); gate at 0 gives |Vgs| = vreg: twice its legs' fins
Na1b_sn0 a1b b0 a1b_n0 vss nmos_slvt l=20n nfin=42 asej=3.856e-14 adej=3.856e-14 psej=2.336e-06 pdej=2.336e-06 $ leg switch, gate at VDD: as many fins as its legs
Na1b_mp1 a1b_p1 a0 vreg vreg pmos_slvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=3.524e-06 pdej=3.524e-06 $ band leg b1, code weight 2: 64 fins; a little over twice b0 to even the steps (code 2 to 3 x1.2)
Na1b_mn1 a1b_n1 a0 vss vss nmos_slvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=3.524e-06 pdej=3.524e-06 $ band leg b1 pull-down, weight 2
Na1b_lp1 a1b_p1 a1 vreg vreg pmos_slvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06 $ latch leg b1: half its leg, so the latch scales with the band (R7)
Na1b_ln1 a1b_n1 a1 vss vss nmos_slvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06 $ latch leg b1 pull-down
Na1b_sp1 a1b b1n a1b_p1 vreg pmos_slvt l=20n nfin=192 asej=1.763e-13 adej=1.763e-13 psej=1.044e-05 pdej=1.044e-05 $ leg switch on the tap side (the leg node never floats for long); gate at 0 gives |Vgs| = vreg: twice its legs' fins
Na1b_sn1 a1b b1 a1b_n1 vss nmos_slvt l=20n nfin=96 asej=8.813e-14 adej=8.813e-14 psej=5.252e-06 pdej=5.252e-06 $ leg switch, gate at VDD: as many fins as its legs
Na1b_mp2 a1b_p2 a0 vreg vreg pmos_slvt l=20n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=6.98e-06 pdej=6.98e-06 $ band leg b2, code weight 4: 128 fins; twice b1: all legs on give about 2.7 x band 0's frequency at every vreg
Na1b_mn2 a1b_n2 a0 vss vss nmos_slvt l=20n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=6.98e-06 pdej=6.98e-06 $ band leg b2 pull-down, weight 4
Na1b_lp2 a1b_p2 a1 vreg vreg pmos_slvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=3.524e-06 pdej=3.524e-06 $ latch leg b2: half its leg, so the latch scales with the band (R7)
Na1b_ln2 a1b_n2 a1 vss vss nmos_slvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=3.524e-06 pdej=3.524e-06 $ latch leg b2 pull-down
Na1b_sp2 a1b b2n a1b_p2 vreg pmos_slvt l=20n nfin=384 asej=3.525e-13 adej=3.525e-13 psej=2.08e-05 pdej=2.08e-05 $ leg switch on the tap side (the leg node never floats for long); gate at 0 gives |Vgs| = vreg: twice its legs' fins
Na1b_sn2 a1b b2 a1b_n2 vss nmos_slvt l=20n nfin=192 asej=1.763e-13 adej=1.763e-13 psej=1.044e-05 pdej=1.044e-05 $ leg switch, gate at VDD: as many fins as its legs
Na1b_rd a1b vss vss vss nmos_slvt l=20n nfin=40 asej=3.672e-14 adej=3.672e-14 psej=2.228e-06 pdej=2.228e-06 $ off copy of a0's reset pull-down: the same load on every tap
Na1b_ru vreg vss a1b vss nmos_slvt l=20n nfin=40 asej=3.672e-14 adej=3.672e-14 psej=2.228e-06 pdej=2.228e-06 $ off copy of a0b's reset pull-up: the same load on every tap
* ---- tap a2b: main inverter from a1, latch from a2, band legs, reset devices
Na2b_mp a2b a1 vreg vreg pmos_slvt l=20n nfin=56 asej=5.141e-14 adej=5.141e-14 psej=3.092e-06 pdej=3.092e-06 $ base pull-up: band 0's drive; 56 fins for matching (30/sqrt(56) = 4.0 mV) and noise at about 1 mW
Na2b_mn a2b a1 vss vss nmos_slvt l=20n nfin=56 asej=5.141e-14 adej=5.141e-14 psej=3.092e-06 pdej=3.092e-06 $ base pull-down, fins as the pull-up (the latch restores the halves' symmetry)
Na2b_lp a2b a2 vreg vreg pmos_slvt l=20n nfin=28 asej=2.57e-14 adej=2.57e-14 psej=1.58e-06 pdej=1.58e-06 $ latch: half the base keeps the pair apart and still lets it switch
Na2b_ln a2b a2 vss vss nmos_slvt l=20n nfin=28 asej=2.57e-14 adej=2.57e-14 psej=1.58e-06 pdej=1.58e-06 $ latch pull-down, half the base
Na2b_mp0 a2b_p0 a1 vreg vreg pmos_slvt l=20n nfin=28 asej=2.57e-14 adej=2.57e-14 psej=1.58e-06 pdej=1.58e-06 $ band leg b0, code weight 1: 28 fins; half the base, so band 0 to 1 is x1.3 (a x1.5 first step left N = 9 out of reach at ff_hot)
Na2b_mn0 a2b_n0 a1 vss vss nmos_slvt l=20n nfin=28 asej=2.57e-14 adej=2.57e-14 psej=1.58e-06 pdej=1.58e-06 $ band leg b0 pull-down, weight 1
Na2b_lp0 a2b_p0 a2 vreg vreg pmos_slvt l=20n nfin=14 asej=1.285e-14 adej=1.285e-14 psej=8.24e-07 pdej=8.24e-07 $ latch leg b0: half its leg, so the latch scales with the band (R7)
Na2b_ln0 a2b_n0 a2 vss vss nmos_slvt l=20n nfin=14 asej=1.285e-14 adej=1.285e-14 psej=8.24e-07 pdej=8.24e-07 $ latch leg b0 pull-down
Na2b_sp0 a2b b0n a2b_p0 vreg pmos_slvt l=20n nfin=84 asej=7.711e-14 adej=7.711e-14 psej=4.604e-06 pdej=4.604e-06 $ leg switch on the tap side (the leg node never floats for long); gate at 0 gives |Vgs| = vreg: twice its legs' fins
Na2b_sn0 a2b b0 a2b_n0 vss nmos_slvt l=20n nfin=42 asej=3.856e-14 adej=3.856e-14 psej=2.336e-06 pdej=2.336e-06 $ leg switch, gate at VDD: as many fins as its legs
Na2b_mp1 a2b_p1 a1 vreg vreg pmos_slvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=3.524e-06 pdej=3.524e-06 $ band leg b1, code weight 2: 64 fins; a little over twice b0 to even the steps (code 2 to 3 x1.2)
Na2b_mn1 a2b_n1 a1 vss vss nmos_slvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=3.524e-06 pdej=3.524e-06 $ band leg b1 pull-down, weight 2
Na2b_lp1 a2b_p1 a2 vreg vreg pmos_slvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06 $ latch leg b1: half its leg, so the latch scales with the band (R7)
Na2b_ln1 a2b_n1 a2 vss vss nmos_slvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06 $ latch leg b1 pull-down
Na2b_sp1 a2b b1n a2b_p1 vreg pmos_slvt l=20n nfin=192 asej=1.763e-13 adej=1.763e-13 psej=1.044e-05 pdej=1.044e-05 $ leg switch on the tap side (the leg node never floats for long); gate at 0 gives |Vgs| = vreg: twice its legs' fins
Na2b_sn1 a2b b1 a2b_n1 vss nmos_slvt l=20n nfin=96 asej=8.813e-14 adej=8.813e-14 psej=5.252e-06 pdej=5.252e-06 $ leg switch, gate at VDD: as many fins as its legs
Na2b_mp2 a2b_p2 a1 vreg vreg pmos_slvt l=20n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=6.98e-06 pdej=6.98e-06 $ band leg b2, code weight 4: 128 fins; twice b1: all legs on give about 2.7 x band 0's frequency at every vreg
Na2b_mn2 a2b_n2 a1 vss vss nmos_slvt l=20n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=6.98e-06 pdej=6.98e-06 $ band leg b2 pull-down, weight 4
Na2b_lp2 a2b_p2 a2 vreg vreg pmos_slvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=3.524e-06 pdej=3.524e-06 $ latch leg b2: half its leg, so the latch scales with the band (R7)
Na2b_ln2 a2b_n2 a2 vss vss nmos_slvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=3.524e-06 pdej=3.524e-06 $ latch leg b2 pull-down
Na2b_sp2 a2b b2n a2b_p2 vreg pmos_slvt l=20n nfin=384 asej=3.525e-13 adej=3.525e-13 psej=2.08e-05 pdej=2.08e-05 $ leg switch on the tap side (the leg node never floats for long); gate at 0 gives |Vgs| = vreg: twice its legs' fins
Na2b_sn2 a2b b2 a2b_n2 vss nmos_slvt l=20n nfin=192 asej=1.763e-13 adej=1.763e-13 psej=1.044e-05 pdej=1.044e-05 $ leg switch, gate at VDD: as many fins as its legs
Na2b_rd a2b vss vss vss nmos_slvt l=20n nfin=40 asej=3.672e-14 adej=3.672e-14 psej=2.228e-06 pdej=2.228e-06 $ off copy of a0's reset pull-down: the same load on every tap
Na2b_ru vreg vss a2b vss nmos_slvt l=20n nfin=40 asej=3.672e-14 adej=3.672e-14 psej=2.228e-06 pdej=2.228e-06 $ off copy of a0b's reset pull-up: the same load on every tap
* ---- tap a3b: main inverter from a2, latch from a3, band legs, reset devices
Na3b_mp a3b a2 vreg vreg pmos_slvt l=20n nfin=56 asej=5.141e-14 adej=5.141e-14 psej=3.092e-06 pdej=3.092e-06 $ base pull-up: band 0's drive; 56 fins for matching (30/sqrt(56) = 4.0 mV) and noise at about 1 mW
Na3b_mn a3b a2 vss vss nmos_slvt l=20n nfin=56 asej=5.141e-14 adej=5.141e-14 psej=3.092e-06 pdej=3.092e-06 $ base pull-down, fins as the pull-up (the latch restores the halves' symmetry)
Na3b_lp a3b a3 vreg vreg pmos_slvt l=20n nfin=28 asej=2.57e-14 adej=2.57e-14 psej=1.58e-06 pdej=1.58e-06 $ latch: half the base keeps the pair apart and still lets it switch
Na3b_ln a3b a3 vss vss nmos_slvt l=20n nfin=28 asej=2.57e-14 adej=2.57e-14 psej=1.58e-06 pdej=1.58e-06 $ latch pull-down, half the base
Na3b_mp0 a3b_p0 a2 vreg vreg pmos_slvt l=20n nfin=28 asej=2.57e-14 adej=2.57e-14 psej=1.58e-06 pdej=1.58e-06 $ band leg b0, code weight 1: 28 fins; half the base, so band 0 to 1 is x1.3 (a x1.5 first step left N = 9 out of reach at ff_hot)
Na3b_mn0 a3b_n0 a2 vss vss nmos_slvt l=20n nfin=28 asej=2.57e-14 adej=2.57e-14 psej=1.58e-06 pdej=1.58e-06 $ band leg b0 pull-down, weight 1
Na3b_lp0 a3b_p0 a3 vreg vreg pmos_slvt l=20n nfin=14 asej=1.285e-14 adej=1.285e-14 psej=8.24e-07 pdej=8.24e-07 $ latch leg b0: half its leg, so the latch scales with the band (R7)
Na3b_ln0 a3b_n0 a3 vss vss nmos_slvt l=20n nfin=14 asej=1.285e-14 adej=1.285e-14 psej=8.24e-07 pdej=8.24e-07 $ latch leg b0 pull-down
Na3b_sp0 a3b b0n a3b_p0 vreg pmos_slvt l=20n nfin=84 asej=7.711e-14 adej=7.711e-14 psej=4.604e-06 pdej=4.604e-06 $ leg switch on the tap side (the leg node never floats for long); gate at 0 gives |Vgs| = vreg: twice its legs' fins
Na3b_sn0 a3b b0 a3b_n0 vss nmos_slvt l=20n nfin=42 asej=3.856e-14 adej=3.856e-14 psej=2.336e-06 pdej=2.336e-06 $ leg switch, gate at VDD: as many fins as its legs
Na3b_mp1 a3b_p1 a2 vreg vreg pmos_slvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=3.524e-06 pdej=3.524e-06 $ band leg b1, code weight 2: 64 fins; a little over twice b0 to even the steps (code 2 to 3 x1.2)
Na3b_mn1 a3b_n1 a2 vss vss nmos_slvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=3.524e-06 pdej=3.524e-06 $ band leg b1 pull-down, weight 2
Na3b_lp1 a3b_p1 a3 vreg vreg pmos_slvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06 $ latch leg b1: half its leg, so the latch scales with the band (R7)
Na3b_ln1 a3b_n1 a3 vss vss nmos_slvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06 $ latch leg b1 pull-down
Na3b_sp1 a3b b1n a3b_p1 vreg pmos_slvt l=20n nfin=192 asej=1.763e-13 adej=1.763e-13 psej=1.044e-05 pdej=1.044e-05 $ leg switch on the tap side (the leg node never floats for long); gate at 0 gives |Vgs| = vreg: twice its legs' fins
Na3b_sn1 a3b b1 a3b_n1 vss nmos_slvt l=20n nfin=96 asej=8.813e-14 adej=8.813e-14 psej=5.252e-06 pdej=5.252e-06 $ leg switch, gate at VDD: as many fins as its legs
Na3b_mp2 a3b_p2 a2 vreg vreg pmos_slvt l=20n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=6.98e-06 pdej=6.98e-06 $ band leg b2, code weight 4: 128 fins; twice b1: all legs on give about 2.7 x band 0's frequency at every vreg
Na3b_mn2 a3b_n2 a2 vss vss nmos_slvt l=20n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=6.98e-06 pdej=6.98e-06 $ band leg b2 pull-down, weight 4
Na3b_lp2 a3b_p2 a3 vreg vreg pmos_slvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=3.524e-06 pdej=3.524e-06 $ latch leg b2: half its leg, so the latch scales with the band (R7)
Na3b_ln2 a3b_n2 a3 vss vss nmos_slvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=3.524e-06 pdej=3.524e-06 $ latch leg b2 pull-down
Na3b_sp2 a3b b2n a3b_p2 vreg pmos_slvt l=20n nfin=384 asej=3.525e-13 adej=3.525e-13 psej=2.08e-05 pdej=2.08e-05 $ leg switch on the tap side (the leg node never floats for long); gate at 0 gives |Vgs| = vreg: twice its legs' fins
Na3b_sn2 a3b b2 a3b_n2 vss nmos_slvt l=20n nfin=192 asej=1.763e-13 adej=1.763e-13 psej=1.044e-05 pdej=1.044e-05 $ leg switch, gate at VDD: as many fins as its legs
Na3b_rd a3b vss vss vss nmos_slvt l=20n nfin=40 asej=3.672e-14 adej=3.672e-14 psej=2.228e-06 pdej=2.228e-06 $ off copy of a0's reset pull-down: the same load on every tap
Na3b_ru vreg vss a3b vss nmos_slvt l=20n nfin=40 asej=3.672e-14 adej=3.672e-14 psej=2.228e-06 pdej=2.228e-06 $ off copy of a0b's reset pull-up: the same load on every tap
* tap capacitors: with the devices' own load and the buffers' input gates (2 x 80 fins a tap)
* they set the stage delay: band 0 at the lower reach tap and band 7 at the upper one keep
* about the same margin at ff_hot and ss_cold (scaled by cscale). The even taps (a0, a2, a0b,
* a2b) feed the quadrature buffers (phbufq, 2 x 320 fins a tap: 480 fins more than the odd taps'
* phbuf pairs), so their capacitor is 27.9 fF less (0.058 fF a gate fin at the taps' bias, from
* two runs at 0 and 15 fF less with three-times buffers): at tt, band 3, vreg 0.407 V the ring
* runs at 3.0038 GHz against 3.0025 with eight phbuf (+0.04 %; mirquad.mismatch.quadrature, 8
* periods); at ss_hot the quad bench's run at the fit's vreg read +1.3 % (the pair's gate follows
* its bias), so the fits are to be redone
Cd_a0 a0 vss {37.1f*cscale}
Cd_a1 a1 vss {65f*cscale}
Cd_a2 a2 vss {37.1f*cscale}
Cd_a3 a3 vss {65f*cscale}
Cd_a0b a0b vss {37.1f*cscale}
Cd_a1b a1b vss {65f*cscale}
Cd_a2b a2b vss {37.1f*cscale}
Cd_a3b a3b vss {65f*cscale}
* wire: ring taps 1.0 fF, ring-local nets 0.15 fF, each times its group's factor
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
