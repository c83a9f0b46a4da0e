* ldo -- series regulator that supplies the ring oscillator of mirquad (the architecture, sections
* Loop plan (the alpha option), Blocks and Budgets; the design review, R9 and R12).
* Job: vreg = alpha vc + (1 - alpha) Vb, alpha = 1/2, Vb = 0.65 VDD, for a ring load of 0.1 to 5 mA,
*   with its own noise at vreg low enough for the jitter budget (R12) and a natural top of vreg
*   at vc = VDD of 0.825 VDD (R9: no clamp).
* How: three input sets, each of two twin pairs, pair 1 (vc | vreg) and pair 2 (vb | vreg) with
*   the vreg devices on one side: their currents cancel only at vreg = (vc + vb)/2, so alpha is set
*   by matching, not by a resistor ratio. P-low (rvt vc against slvt, centred near vc = 0.2 V),
*   P-mid (lvt against slvt, centred at VDD/2) and N (slvt, centred at vb) share 25 x iref a pair
*   through two weak-inversion current switches on vc (at 0.40 VDD and 0.62 VDD), so gm stays high
*   over vc 0.15 to 0.55 V and vc to VDD. P sets fold through a cascoded NMOS mirror into x, the N
*   set through cascoded PMOS copies; x (lag network Rz1 Cz1) drives a PMOS stage into Rg, which
*   drives the 500-fin lvt pass. Vb: 40 kOhm divider, 40 MOhm / 100 pF filter (4 ms), a fast
*   divider and a bypass switch for start-up. Output: 70 pF + 1.5 Ohm, 10 pF, 16 kOhm bleeder.
* Ports: vc   control voltage, the loop filter's third-pole node: gate input only (no DC current),
*             input capacitance 39 to 49 fF at 0.5 to 5 mA, 48 to 55 fF at 0.1 mA (100 MHz)
*        en   enable, VDD level, high = on; low: the pass off, vreg pulled to 0, every branch off
*        iref 10 uA flowing in (from the bias block's iref_ldo)
*        vreg regulated supply of the ring;  vdd, vss
* Budget: ring + regulator 1.5 mW at tt (the architecture, Budgets). The regulator's own current
*   is 0.78 mA at tt (0.55 mW), 0.57 to 1.28 mA over the corners: not a small part (see Not met).
* Devices: 134 FinFETs (with stacks), 13 resistors, 6 capacitors, wire capacitors on every net.
* Measured, schematic, all five corners; ldo dev deck (benches/dev/ldo_tb.sp: bias block on
*   iref; load a resistor drawing the level at vc = VDD/2 with 1 pF a mA beside it, i.e. 4 kOhm +
*   0.1 pF, 400 Ohm + 1 pF, 160 Ohm + 2.5 pF, 80 Ohm + 5 pF at tt), 1 mA unless stated:
*                      tt       ss_cold  ss_hot   ff_cold  ff_hot
*   alpha, fit vc .15..55, 1 mA   0.504  0.499  0.503  0.507  0.512
*   alpha, same, 2.5 mA           0.506  0.501  0.511  0.509  0.522
*   law error (mV), vc .20..50, 1 mA:   -1.0..+0.4 +0.7..+2.1 -1.2..-0.3 -2.0..+0.4 -4.3..-0.7
*                   same, 2.5 mA:       -1.7..+0.3 +0.3..+1.4 -3.7..-0.6 -2.6..+0.3 -7.6..-1.0
*                   at 0.31 / 0.68 VDD: -0.8/+0.4  +1.2/+0.8  -1.1/-0.3  -1.7/+0.4  -3.7/-0.7
*                   (2.5 mA, 0.31 VDD:  -1.5       +0.5       -3.5       -2.3       -6.2)
*   vc .50, 5 mA: error (mV), Vsd (V):  +0.2 .222  +0.4 .198  -0.9 .200  +0.3 .246  -1.2 .247
*   top of vreg, vc = VDD, 0.1 mA (V)      0.576  0.552  0.549  0.604  0.603
*                          (/ VDD)         0.823  0.830  0.826  0.821  0.820  (1 mA: 0.815..0.825)
*   own current, 0.1 mA load (uA)           780    566    725   1020   1281
*   -3 dB vc -> vreg (MHz) 0.1 mA            79     82     25    132     34
*                          0.5 mA           265    243    102    442    140
*                          1 mA             463    390    182    845    286
*                          2.5 / 5 mA  903/1052 646/613 293/233 1618/1899 709/1016
*   phase margin, from vreg/vc (deg, min)    60     65     47     50     48   peaking <= 3.0 dB
*   PSRR 10 kHz..10 MHz, min (dB)          25.7   22.8   23.8   28.2   27.8
*   step vc .34 -> .36 V: overshoot (%)     3.8    4.1    6.3    4.3    6.3  (<= 0.25 mV at 10 ns)
*   start-up, VDD 0 -> VDD in 1 ns with the bias block: within 5 mV of the law at (ns)
*                                          46.9   66.3   57.8   35.4   38.4
*     vreg - law at 300 ns -1.9 to -4.4 mV (Vb 1.8 to 3.8 mV low; the 4 ms filter removes it)
*   en = 0: vreg < 2 mV; supply current 2.2, 0.6, 19, 1.1, 33 uA
* Output noise at vreg (.noise, benches/dev/ldo_noise_tb.sp and mirquad.ldonoise; the model cards'
*   noise section is empty, BSIM-CMG's default noise parameters apply), 1 mA, nV/sqrt(Hz) at
*   10 k / 100 k / 1 M / 10 M / 100 MHz:
*     ss_hot  vc VDD/2 5.3 3.4 3.2 3.3 3.8; vc 0.35 5.3 3.5 3.3 3.4 3.9; vc 0.39 5.6 3.9 3.7 3.8 4.3
*     ss_cold vc VDD/2 4.1 2.6 2.4 2.5 2.9; vc 0.35 4.3 2.8 2.6 2.6 3.1; vc 0.39 4.9 3.4 3.2 3.3 3.9
*     tt 3.9 2.4 2.3 2.3 2.7; ff_cold 3.4 1.9 1.8 1.8 2.1; ff_hot 4.4 2.6 2.5 2.5 3.1 (vc VDD/2)
*   Rf's share (computed, 4kT Rf): ~1.8 nV at 10 kHz, 0.18 nV at 100 kHz (ss_hot).
*   The regulator before this one (alpha 1, 40 uA tail): 23 / 12.6 / 11 / 11 / 13 nV (ss_hot,
*   0.1 mA, vc 0.35 and 0.39 V).
* Jitter share (mirquad.ldonoise.jitter: (Kvreg v_n / f)^2 from 10 kHz to 100 MHz behind 1/(1+G),
*   G a type-2 loop: crossover 5.5 MHz, zero 0.93 MHz, pole 32.5 MHz; f = 3.0 GHz), Kvreg 15 / 20
*   GHz/V: ss_hot 1.55 / 2.06 ps (vc VDD/2), 1.59 / 2.12 (vc 0.35), 1.77 / 2.36 (vc 0.39);
*   ss_cold 1.14 / 1.52, 1.23 / 1.64, 1.53 / 2.04 ps; tt 1.06 / 1.42 ps. Before: 5.2 ps (ss_hot).
* With the ring (benches/dev/ldo_ring_tb.sp, tt, band 4, vc = VDD/2, the ring and eight buffers
*   as they stand): 3.39 GHz, vreg 0.3989 V (law -3.6 mV), ripple 0.49 mV pp, ring 2.71 mA, VDD
*   3.52 mA for ring, regulator and bias block (2.5 mW).
* Not met: noise <= 3 nV at 10 kHz at every corner (3.4 to 5.6 nV), white at ss_hot (3.2 to
*   3.8 nV) and at ss_cold with vc 0.39 V (3.2 to 3.9 nV); jitter <= 1.5 ps at ss_hot; alpha
*   within 2 % at ff_hot (0.512; 0.522 at 2.5 mA) and ss_hot 2.5 mA (0.511); law within 5 mV at
*   ff_hot 2.5 mA (-7.6 mV at vc 0.20 V, -6.2 mV at 0.31 VDD); pole >= 150 MHz at 0.1 mA at every
*   corner (25 to 132 MHz) and at 0.5 mA at ss_hot and ff_hot (102, 140 MHz); input capacitance
*   at 0.1 mA (48 to 55 fF); start-up in ~30 ns (35 to 66 ns); the own current (budget).
*   With no load at all vreg floats up at ss_hot and ff_hot (0.53 V): the ring must draw >= 0.1 mA.
* Not run: mismatch (alpha rests on twin matching), doubled wire capacitance, the loop gain broken
*   out (phase margins above are from the closed-loop response), the ring check at other corners,
*   a sweep of VDD beyond the corners, a check of every terminal pair against 1.1 VDD over the
*   transients (no node is driven beyond the rails; bulks sit at the rails).
.subckt ldo vc en iref vreg vdd vss
* --- enable
Nei_p enb en vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ enable inverter: drives small gates only
Nei_n enb en vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ enable inverter
* --- reference: iref (10 uA in) on a diode; every current below is a ratio of it
Nrda iref iref rd_1 vss nmos_lvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06 $ iref diode: unit U = 2-stack lvt 32 fins, 0.16 uA/fin (weak inversion)
Nrdb rd_1 iref vss vss nmos_lvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06 $ same gate, in series
Nroff iref enb vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ en low: shorts the diode, every current off
* --- switch A: vc against vhi (0.62 VDD) splits U into the N share (pn) and the rest (pr)
Nstaa tsa iref sta_1 vss nmos_lvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06 $ switch A tail, 1 U
Nstab sta_1 iref vss vss nmos_lvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06 $ same gate, in series
Nswac pn vc tsa vss nmos_slvt l=20n nfin=160 asej=1.469e-13 adej=1.469e-13 psej=8.708e-06 pdej=8.708e-06 $ vc side: weak inversion, the split follows exp(vc/nUT)
Nswas pr vhi tsa vss nmos_slvt l=20n nfin=160 asej=1.469e-13 adej=1.469e-13 psej=8.708e-06 pdej=8.708e-06 $ vhi side, matched
Npnda vdd pn pnd_1 vdd pmos_lvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06 $ N share diode, U scale
Npndb pnd_1 pn pn vdd pmos_lvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06 $ same gate, in series
Npnma vdd pn pnm_1 vdd pmos_lvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06 $ N share turned down to nn, 1:1
Npnmb pnm_1 pn nn vdd pmos_lvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06 $ same gate, in series
Nnnda nn nn nnd_1 vss nmos_lvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06 $ N share NMOS diode: gate of the N tails
Nnndb nnd_1 nn vss vss nmos_lvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06 $ same gate, in series
Nprda vdd pr prd_1 vdd pmos_lvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06 $ rest diode
Nprdb prd_1 pr pr vdd pmos_lvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06 $ same gate, in series
Nprma vdd pr prm_1 vdd pmos_lvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06 $ rest turned down to rn, 1:1
Nprmb prm_1 pr rn vdd pmos_lvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06 $ same gate, in series
Nrnda rn rn rnd_1 vss nmos_lvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06 $ rest NMOS diode: gate of switch B's tail
Nrndb rnd_1 rn vss vss nmos_lvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06 $ same gate, in series
* --- switch B: vc against vlo (0.40 VDD) splits the rest into the P-mid share (pmd) and the P-low share (pl)
Nstba tsb rn stb_1 vss nmos_lvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06 $ switch B tail: the rest, 1:1
Nstbb stb_1 rn vss vss nmos_lvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06 $ same gate, in series
Nswbc pmd vc tsb vss nmos_slvt l=20n nfin=160 asej=1.469e-13 adej=1.469e-13 psej=8.708e-06 pdej=8.708e-06 $ vc side
Nswbs pl vlo tsb vss nmos_slvt l=20n nfin=160 asej=1.469e-13 adej=1.469e-13 psej=8.708e-06 pdej=8.708e-06 $ vlo side, matched
Npmdda vdd pmd pmdd_1 vdd pmos_slvt l=20n nfin=200 asej=1.836e-13 adej=1.836e-13 psej=1.087e-05 pdej=1.087e-05 $ P-mid share diode: 1/25 of a P-mid tail
Npmddb pmdd_1 pmd pmdd_2 vdd pmos_slvt l=20n nfin=200 asej=1.836e-13 adej=1.836e-13 psej=1.087e-05 pdej=1.087e-05 $ same gate, in series
Npmddc pmdd_2 pmd pmdd_3 vdd pmos_slvt l=20n nfin=200 asej=1.836e-13 adej=1.836e-13 psej=1.087e-05 pdej=1.087e-05 $ same gate, in series
Npmddd pmdd_3 pmd pmd vdd pmos_slvt l=20n nfin=200 asej=1.836e-13 adej=1.836e-13 psej=1.087e-05 pdej=1.087e-05 $ same gate, in series
Nplda vdd pl pld_1 vdd pmos_slvt l=20n nfin=200 asej=1.836e-13 adej=1.836e-13 psej=1.087e-05 pdej=1.087e-05 $ P-low share diode: 1/25 of a P-low tail
Npldb pld_1 pl pld_2 vdd pmos_slvt l=20n nfin=200 asej=1.836e-13 adej=1.836e-13 psej=1.087e-05 pdej=1.087e-05 $ same gate, in series
Npldc pld_2 pl pld_3 vdd pmos_slvt l=20n nfin=200 asej=1.836e-13 adej=1.836e-13 psej=1.087e-05 pdej=1.087e-05 $ same gate, in series
Npldd pld_3 pl pl vdd pmos_slvt l=20n nfin=200 asej=1.836e-13 adej=1.836e-13 psej=1.087e-05 pdej=1.087e-05 $ same gate, in series
Npnoff pn en vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ en low: PMOS gate to vdd
Nproff pr en vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ en low: PMOS gate to vdd
Npmdoff pmd en vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ en low: PMOS gate to vdd
Nploff pl en vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ en low: PMOS gate to vdd
* --- tails: 25 times each share; the tails of pair 1 and pair 2 of a set are twins
Ntn1a tn1 nn tn1_1 vss nmos_lvt l=20n nfin=1600 asej=1.469e-12 adej=1.469e-12 psej=8.647e-05 pdej=8.647e-05 $ N tail, pair 1: 25 U; 4-stack for output resistance
Ntn1b tn1_1 nn tn1_2 vss nmos_lvt l=20n nfin=1600 asej=1.469e-12 adej=1.469e-12 psej=8.647e-05 pdej=8.647e-05 $ same gate, in series
Ntn1c tn1_2 nn tn1_3 vss nmos_lvt l=20n nfin=1600 asej=1.469e-12 adej=1.469e-12 psej=8.647e-05 pdej=8.647e-05 $ same gate, in series
Ntn1d tn1_3 nn vss vss nmos_lvt l=20n nfin=1600 asej=1.469e-12 adej=1.469e-12 psej=8.647e-05 pdej=8.647e-05 $ same gate, in series
Ntn2a tn2 nn tn2_1 vss nmos_lvt l=20n nfin=1600 asej=1.469e-12 adej=1.469e-12 psej=8.647e-05 pdej=8.647e-05 $ N tail, pair 2
Ntn2b tn2_1 nn tn2_2 vss nmos_lvt l=20n nfin=1600 asej=1.469e-12 adej=1.469e-12 psej=8.647e-05 pdej=8.647e-05 $ same gate, in series
Ntn2c tn2_2 nn tn2_3 vss nmos_lvt l=20n nfin=1600 asej=1.469e-12 adej=1.469e-12 psej=8.647e-05 pdej=8.647e-05 $ same gate, in series
Ntn2d tn2_3 nn vss vss nmos_lvt l=20n nfin=1600 asej=1.469e-12 adej=1.469e-12 psej=8.647e-05 pdej=8.647e-05 $ same gate, in series
Ntm1a vdt pmd tm1_1 vdd pmos_slvt l=20n nfin=5000 asej=4.59e-12 adej=4.59e-12 psej=0.0002701 pdej=0.0002701 $ P-mid tail, pair 1: 25x its diode, weak inversion (needs 0.1 V)
Ntm1b tm1_1 pmd tm1_2 vdd pmos_slvt l=20n nfin=5000 asej=4.59e-12 adej=4.59e-12 psej=0.0002701 pdej=0.0002701 $ same gate, in series
Ntm1c tm1_2 pmd tm1_3 vdd pmos_slvt l=20n nfin=5000 asej=4.59e-12 adej=4.59e-12 psej=0.0002701 pdej=0.0002701 $ same gate, in series
Ntm1d tm1_3 pmd tm1 vdd pmos_slvt l=20n nfin=5000 asej=4.59e-12 adej=4.59e-12 psej=0.0002701 pdej=0.0002701 $ same gate, in series
Ntm2a vdt pmd tm2_1 vdd pmos_slvt l=20n nfin=5150 asej=4.728e-12 adej=4.728e-12 psej=0.0002782 pdej=0.0002782 $ P-mid tail, pair 2: 3 % wider, its source sits higher (less Vds)
Ntm2b tm2_1 pmd tm2_2 vdd pmos_slvt l=20n nfin=5150 asej=4.728e-12 adej=4.728e-12 psej=0.0002782 pdej=0.0002782 $ same gate, in series
Ntm2c tm2_2 pmd tm2_3 vdd pmos_slvt l=20n nfin=5150 asej=4.728e-12 adej=4.728e-12 psej=0.0002782 pdej=0.0002782 $ same gate, in series
Ntm2d tm2_3 pmd tm2 vdd pmos_slvt l=20n nfin=5150 asej=4.728e-12 adej=4.728e-12 psej=0.0002782 pdej=0.0002782 $ same gate, in series
Ntl1a vdt pl tl1_1 vdd pmos_slvt l=20n nfin=5000 asej=4.59e-12 adej=4.59e-12 psej=0.0002701 pdej=0.0002701 $ P-low tail, pair 1
Ntl1b tl1_1 pl tl1_2 vdd pmos_slvt l=20n nfin=5000 asej=4.59e-12 adej=4.59e-12 psej=0.0002701 pdej=0.0002701 $ same gate, in series
Ntl1c tl1_2 pl tl1_3 vdd pmos_slvt l=20n nfin=5000 asej=4.59e-12 adej=4.59e-12 psej=0.0002701 pdej=0.0002701 $ same gate, in series
Ntl1d tl1_3 pl tl1 vdd pmos_slvt l=20n nfin=5000 asej=4.59e-12 adej=4.59e-12 psej=0.0002701 pdej=0.0002701 $ same gate, in series
Ntl2a vdt pl tl2_1 vdd pmos_slvt l=20n nfin=5200 asej=4.774e-12 adej=4.774e-12 psej=0.0002809 pdej=0.0002809 $ P-low tail, pair 2: 4 % wider for the same reason
Ntl2b tl2_1 pl tl2_2 vdd pmos_slvt l=20n nfin=5200 asej=4.774e-12 adej=4.774e-12 psej=0.0002809 pdej=0.0002809 $ same gate, in series
Ntl2c tl2_2 pl tl2_3 vdd pmos_slvt l=20n nfin=5200 asej=4.774e-12 adej=4.774e-12 psej=0.0002809 pdej=0.0002809 $ same gate, in series
Ntl2d tl2_3 pl tl2 vdd pmos_slvt l=20n nfin=5200 asej=4.774e-12 adej=4.774e-12 psej=0.0002809 pdej=0.0002809 $ same gate, in series
Nhdr vdt enb vdd vdd pmos_rvt l=20n nfin=5000 asej=4.59e-12 adej=4.59e-12 psej=0.0002701 pdej=0.0002701 $ header of the P tails (1 mA, 0.9 mV at tt): en low cuts their slvt leakage, 135 to 33 uA at ff_hot
* --- input sets: pair 1 (vc | vreg) and pair 2 (vb | vreg) of each set are mirror twins, so their
* --- currents cancel only at vreg = (vc + vb)/2; the flavour or fin ratio centres each set
Nim1c ap vc tm1 vdd pmos_lvt l=20n nfin=1250 asej=1.148e-12 adej=1.148e-12 psej=6.757e-05 pdej=6.757e-05 $ P-mid pair 1, vc: lvt against slvt centres it at vc = VDD/2 (size: vc input capacitance)
Nim1r x vreg tm1 vdd pmos_slvt l=20n nfin=1250 asej=1.148e-12 adej=1.148e-12 psej=6.757e-05 pdej=6.757e-05 $ P-mid pair 1, vreg
Nim2b ap vb tm2 vdd pmos_slvt l=20n nfin=1250 asej=1.148e-12 adej=1.148e-12 psej=6.757e-05 pdej=6.757e-05 $ P-mid pair 2, vb: twin of Nim1r
Nim2r x vreg tm2 vdd pmos_lvt l=20n nfin=1250 asej=1.148e-12 adej=1.148e-12 psej=6.757e-05 pdej=6.757e-05 $ P-mid pair 2, vreg: twin of Nim1c
Nil1c ap vc tl1 vdd pmos_rvt l=20n nfin=300 asej=2.754e-13 adej=2.754e-13 psej=1.627e-05 pdej=1.627e-05 $ P-low pair 1, vc: rvt against slvt centres it near vc = 0.2 V
Nil1r x vreg tl1 vdd pmos_slvt l=20n nfin=300 asej=2.754e-13 adej=2.754e-13 psej=1.627e-05 pdej=1.627e-05 $ P-low pair 1, vreg
Nil2b ap vb tl2 vdd pmos_slvt l=20n nfin=300 asej=2.754e-13 adej=2.754e-13 psej=1.627e-05 pdej=1.627e-05 $ P-low pair 2, vb: twin of Nil1r
Nil2r x vreg tl2 vdd pmos_rvt l=20n nfin=300 asej=2.754e-13 adej=2.754e-13 psej=1.627e-05 pdej=1.627e-05 $ P-low pair 2, vreg: twin of Nil1c
Nn1ca an vc tn1 vss nmos_slvt l=20n nfin=500 asej=4.59e-13 adej=4.59e-13 psej=2.707e-05 pdej=2.707e-05 $ N pair 1, vc: no offset, centred at vc = vb (0.43 to 0.48 V)
Nn1ra xn vreg tn1 vss nmos_slvt l=20n nfin=500 asej=4.59e-13 adej=4.59e-13 psej=2.707e-05 pdej=2.707e-05 $ N pair 1, vreg
Nn2ba an vb tn2 vss nmos_slvt l=20n nfin=500 asej=4.59e-13 adej=4.59e-13 psej=2.707e-05 pdej=2.707e-05 $ N pair 2, vb
Nn2ra xn vreg tn2 vss nmos_slvt l=20n nfin=500 asej=4.59e-13 adej=4.59e-13 psej=2.707e-05 pdej=2.707e-05 $ N pair 2, vreg
* --- N set: PMOS diodes, cascoded copies folded into x (an) and ap (xn)
Nlana vdd an lan_1 vdd pmos_slvt l=20n nfin=1200 asej=1.102e-12 adej=1.102e-12 psej=6.487e-05 pdej=6.487e-05 $ an diode: weak inversion, 0.17 V of headroom at ss
Nlanb lan_1 an lan_2 vdd pmos_slvt l=20n nfin=1200 asej=1.102e-12 adej=1.102e-12 psej=6.487e-05 pdej=6.487e-05 $ same gate, in series
Nlanc lan_2 an an vdd pmos_slvt l=20n nfin=1200 asej=1.102e-12 adej=1.102e-12 psej=6.487e-05 pdej=6.487e-05 $ same gate, in series
Nlxna vdd xn lxn_1 vdd pmos_slvt l=20n nfin=1200 asej=1.102e-12 adej=1.102e-12 psej=6.487e-05 pdej=6.487e-05 $ xn diode
Nlxnb lxn_1 xn lxn_2 vdd pmos_slvt l=20n nfin=1200 asej=1.102e-12 adej=1.102e-12 psej=6.487e-05 pdej=6.487e-05 $ same gate, in series
Nlxnc lxn_2 xn xn vdd pmos_slvt l=20n nfin=1200 asej=1.102e-12 adej=1.102e-12 psej=6.487e-05 pdej=6.487e-05 $ same gate, in series
Ncana vdd an can_1 vdd pmos_slvt l=20n nfin=1200 asej=1.102e-12 adej=1.102e-12 psej=6.487e-05 pdej=6.487e-05 $ copy of an, 1:1
Ncanb can_1 an can_2 vdd pmos_slvt l=20n nfin=1200 asej=1.102e-12 adej=1.102e-12 psej=6.487e-05 pdej=6.487e-05 $ same gate, in series
Ncanc can_2 an can vdd pmos_slvt l=20n nfin=1200 asej=1.102e-12 adej=1.102e-12 psej=6.487e-05 pdej=6.487e-05 $ same gate, in series
Ncxna vdd xn cxn_1 vdd pmos_slvt l=20n nfin=1200 asej=1.102e-12 adej=1.102e-12 psej=6.487e-05 pdej=6.487e-05 $ copy of xn, 1:1
Ncxnb cxn_1 xn cxn_2 vdd pmos_slvt l=20n nfin=1200 asej=1.102e-12 adej=1.102e-12 psej=6.487e-05 pdej=6.487e-05 $ same gate, in series
Ncxnc cxn_2 xn cxn vdd pmos_slvt l=20n nfin=1200 asej=1.102e-12 adej=1.102e-12 psej=6.487e-05 pdej=6.487e-05 $ same gate, in series
Nkan x vkp can vdd pmos_slvt l=20n nfin=400 asej=3.672e-13 adej=3.672e-13 psej=2.167e-05 pdej=2.167e-05 $ cascode: holds the copy's drain at the diode's level (copy exact to 1 %)
Nkxn ap vkp cxn vdd pmos_slvt l=20n nfin=400 asej=3.672e-13 adej=3.672e-13 psej=2.167e-05 pdej=2.167e-05 $ cascode of the xn copy
Nkrpa vdd krp krp_1 vdd pmos_slvt l=20n nfin=48 asej=4.406e-14 adej=4.406e-14 psej=2.66e-06 pdej=2.66e-06 $ replica of an diode at 1/25 of its current
Nkrpb krp_1 krp krp_2 vdd pmos_slvt l=20n nfin=48 asej=4.406e-14 adej=4.406e-14 psej=2.66e-06 pdej=2.66e-06 $ same gate, in series
Nkrpc krp_2 krp krp vdd pmos_slvt l=20n nfin=48 asej=4.406e-14 adej=4.406e-14 psej=2.66e-06 pdej=2.66e-06 $ same gate, in series
Nkrc krp vkp vkp vdd pmos_slvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07 $ replica of the cascode, same density
Nkrsa vkp nn krs_1 vss nmos_lvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06 $ N share (1 U) pulled through the replica
Nkrsb krs_1 nn vss vss nmos_lvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06 $ same gate, in series
* --- P sets: NMOS mirror ap -> x, output cascoded at the diode's level
Nmapa ap ap map_1 vss nmos_lvt l=20n nfin=1600 asej=1.469e-12 adej=1.469e-12 psej=8.647e-05 pdej=8.647e-05 $ ap diode: lvt, 0.2 V (lower gm/ID than slvt: quieter, better ratio)
Nmapb map_1 ap vss vss nmos_lvt l=20n nfin=1600 asej=1.469e-12 adej=1.469e-12 psej=8.647e-05 pdej=8.647e-05 $ same gate, in series
Nmxpa mxd ap mxp_1 vss nmos_lvt l=20n nfin=1600 asej=1.469e-12 adej=1.469e-12 psej=8.647e-05 pdej=8.647e-05 $ mirror into x, 1:1
Nmxpb mxp_1 ap vss vss nmos_lvt l=20n nfin=1600 asej=1.469e-12 adej=1.469e-12 psej=8.647e-05 pdej=8.647e-05 $ same gate, in series
Nkx x vcn mxd vss nmos_slvt l=20n nfin=800 asej=7.344e-13 adej=7.344e-13 psej=4.327e-05 pdej=4.327e-05 $ cascode: keeps mxd at ap so the ratio holds while x moves
Npbma pb iref pbm_1 vss nmos_lvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06 $ 1 U into the PMOS reference
Npbmb pbm_1 iref vss vss nmos_lvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06 $ same gate, in series
Npbda vdd pb pbd_1 vdd pmos_lvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06 $ PMOS reference diode
Npbdb pbd_1 pb pb vdd pmos_lvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06 $ same gate, in series
Npbca vdd pb pbc_1 vdd pmos_lvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06 $ 1 U for the cascode bias
Npbcb pbc_1 pb vcn vdd pmos_lvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06 $ same gate, in series
Nkd vcn vcn rep vss nmos_slvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06 $ replica of the cascode, 1/25 of its density x fins
Nrepa rep rep rep_1 vss nmos_lvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=3.524e-06 pdej=3.524e-06 $ replica of the ap diode at its density
Nrepb rep_1 rep vss vss nmos_lvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=3.524e-06 pdej=3.524e-06 $ same gate, in series
Npboff pb en vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ en low
* --- x: the high-gain node; the lag network sets the gain near crossover
Rz1 x z1 {500*rscale} $ sets the gain of x near crossover: G Rz1 ~ 3 with G ~ 6 mS
Cz1 z1 vss {8p*cscale} $ lag zero at 40 MHz: well below the crossover (130 to 600 MHz)
Nxoff x enb vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ en low: x to vss (a pull-up would feed the P inputs into the mirror)
* --- stage 2: PMOS common source into a resistor; its gain falls with the gate voltage at heavy load
Nm2a vdd x m2_1 vdd pmos_lvt l=20n nfin=20 asej=1.836e-14 adej=1.836e-14 psej=1.148e-06 pdej=1.148e-06 $ strong inversion: Vsg 0.4 to 0.5 V keeps x near ap
Nm2b m2_1 x g vdd pmos_lvt l=20n nfin=20 asej=1.836e-14 adej=1.836e-14 psej=1.148e-06 pdej=1.148e-06 $ same gate, in series
Rg g gf {4k*rscale} $ load: its current g/Rg is what stage 2 spends (10 to 75 uA)
Ngf gf en vss vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07 $ en low: no current in Rg
Ngoff g en vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ en low: pass off
* --- pass device and output
Npass vreg g vdd vdd pmos_lvt l=20n nfin=500 asej=4.59e-13 adej=4.59e-13 psej=2.707e-05 pdej=2.707e-05 $ 5 mA at 0.2 V dropout at ss_cold (14 uA/fin at 0.6 V)
Nvoff vreg enb vss vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07 $ en low: discharges vreg
Rbl vreg vss {16k*rscale} $ bleeder: holds vreg with no ring load (stage 2 cannot shut the pass harder)
Cout vreg ce {70p*cscale} $ output pole
Resr ce vss {1.5*rscale} $ zero near 1.5 GHz: phase at the heaviest load (ff_cold, 5 mA)
Cout2 vreg vss {10p*cscale} $ pure part: the ring's 3 GHz current ripple
* --- divider: vb = 0.65 VDD; vhi = 0.62 VDD and vlo = 0.40 VDD for the switches
Rb1 vdd vbd {14k*rscale} $ 0.35 of 40 kohm: 17 uA; 9.1 kohm at the tap
Rb2 vbd vhi {1.2k*rscale} $ 0.03
Rb3 vhi vlo {8.8k*rscale} $ 0.22
Rb4 vlo vbf {16k*rscale} $ 0.40
Nbf vbf en vss vss nmos_lvt l=20n nfin=40 asej=3.672e-14 adej=3.672e-14 psej=2.228e-06 pdej=2.228e-06 $ foot switch: ~0.2 kohm, 0.15 % of the foot resistor
* --- vb filter: 4 ms; Rf's noise reaches vreg at ~1.8 nV/sqrt(Hz) at 10 kHz (ss_hot), 0.18 at 100 kHz
Rf vbd vb {40meg*rscale} $ gate leakage of the vb inputs (<= 40 pA) drops < 1.6 mV on it
Cf vb vss {100p*cscale} $ filter capacitor
* --- start-up of vb: pulse 1 (~85 ns after en rises) switches a ~0.3 kohm divider onto the tap;
* --- pulse 2 (~70 ns) closes a pmos_sram switch across Rf and opens first, so vb keeps the fast tap
Rp1 en d1 {300k*rscale} $ pulse 1: ~0.7 Rp1 Cp1
Cp1 d1 vss {0.4p*cscale} $ with Rp1: 120 ns, pulse 1 ~85 ns
Rp2 en d2 {250k*rscale} $ pulse 2: ~0.7 Rp2 Cp2
Cp2 d2 vss {0.4p*cscale} $ with Rp2: 100 ns, pulse 2 ~70 ns: the bypass opens before the fast divider does
Nd1i_p d1b d1 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ inverter of delayed en 1
Nd1i_n d1b d1 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ minimum logic
Np1a_p1 pcb1 en vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ NAND(en, not delayed en): low during pulse 1
Np1a_p2 pcb1 d1b vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ NAND pull-up
Np1a_n1 pcb1 en pn1 vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ NAND pull-down stack
Np1a_n2 pn1 d1b vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ NAND pull-down stack
Nd2i_p d2b d2 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ inverter of delayed en 2
Nd2i_n d2b d2 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ minimum logic
Np2a_p1 pcb2 en vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ NAND(en, not delayed en): low during pulse 2
Np2a_p2 pcb2 d2b vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ NAND pull-up
Np2a_n1 pcb2 en pn2 vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ NAND pull-down stack
Np2a_n2 pn2 d2b vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ NAND pull-down stack
Npc1_p pch1 pcb1 vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ pulse 1, active high
Npc1_n pch1 pcb1 vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ drives the top switch's gate
Rfa vdd ft {100*rscale} $ fast divider top
Nft ft pch1 vbd vss nmos_slvt l=20n nfin=10000 asej=9.18e-12 adej=9.18e-12 psej=0.0005401 pdej=0.0005401 $ top switch at the tap: off with Vgs = -vbd
Nfb fbm pcb1 vbd vdd pmos_lvt l=20n nfin=10000 asej=9.18e-12 adej=9.18e-12 psej=0.0005401 pdej=0.0005401 $ bottom switch at the tap: off with Vsg = vbd - VDD
Rfb fbm vss {185*rscale} $ fast divider bottom
Nsvb vb pcb2 vbd vdd pmos_sram l=20n nfin=2500 asej=2.295e-12 adej=2.295e-12 psej=0.0001351 pdej=0.0001351 $ bypass of Rf: sram for the least off conduction at ss_hot
Cw_enb enb vss {cw*cscale}
Cw_rd_1 rd_1 vss {cw*cscale}
Cw_sta_1 sta_1 vss {cw*cscale}
Cw_pnd_1 pnd_1 vss {cw*cscale}
Cw_pnm_1 pnm_1 vss {cw*cscale}
Cw_nnd_1 nnd_1 vss {cw*cscale}
Cw_prd_1 prd_1 vss {cw*cscale}
Cw_prm_1 prm_1 vss {cw*cscale}
Cw_rnd_1 rnd_1 vss {cw*cscale}
Cw_tsa tsa vss {cw*cscale}
Cw_pn pn vss {cw*cscale}
Cw_pr pr vss {cw*cscale}
Cw_nn nn vss {cw*cscale}
Cw_rn rn vss {cw*cscale}
Cw_stb_1 stb_1 vss {cw*cscale}
Cw_pmdd_1 pmdd_1 vss {cw*cscale}
Cw_pmdd_2 pmdd_2 vss {cw*cscale}
Cw_pmdd_3 pmdd_3 vss {cw*cscale}
Cw_pld_1 pld_1 vss {cw*cscale}
Cw_pld_2 pld_2 vss {cw*cscale}
Cw_pld_3 pld_3 vss {cw*cscale}
Cw_tsb tsb vss {cw*cscale}
Cw_pmd pmd vss {cw*cscale}
Cw_pl pl vss {cw*cscale}
Cw_tn1_1 tn1_1 vss {cw*cscale}
Cw_tn1_2 tn1_2 vss {cw*cscale}
Cw_tn1_3 tn1_3 vss {cw*cscale}
Cw_tn2_1 tn2_1 vss {cw*cscale}
Cw_tn2_2 tn2_2 vss {cw*cscale}
Cw_tn2_3 tn2_3 vss {cw*cscale}
Cw_tm1_1 tm1_1 vss {cw*cscale}
Cw_tm1_2 tm1_2 vss {cw*cscale}
Cw_tm1_3 tm1_3 vss {cw*cscale}
Cw_tm2_1 tm2_1 vss {cw*cscale}
Cw_tm2_2 tm2_2 vss {cw*cscale}
Cw_tm2_3 tm2_3 vss {cw*cscale}
Cw_tl1_1 tl1_1 vss {cw*cscale}
Cw_tl1_2 tl1_2 vss {cw*cscale}
Cw_tl1_3 tl1_3 vss {cw*cscale}
Cw_tl2_1 tl2_1 vss {cw*cscale}
Cw_tl2_2 tl2_2 vss {cw*cscale}
Cw_tl2_3 tl2_3 vss {cw*cscale}
Cw_tn1 tn1 vss {cw*cscale}
Cw_tn2 tn2 vss {cw*cscale}
Cw_tm1 tm1 vss {cw*cscale}
Cw_tm2 tm2 vss {cw*cscale}
Cw_tl1 tl1 vss {cw*cscale}
Cw_tl2 tl2 vss {cw*cscale}
Cw_vdt vdt vss {cw*cscale}
Cw_ap ap vss {cw*cscale}
Cw_x x vss {cw*cscale}
Cw_an an vss {cw*cscale}
Cw_xn xn vss {cw*cscale}
Cw_lan_1 lan_1 vss {cw*cscale}
Cw_lan_2 lan_2 vss {cw*cscale}
Cw_lxn_1 lxn_1 vss {cw*cscale}
Cw_lxn_2 lxn_2 vss {cw*cscale}
Cw_can_1 can_1 vss {cw*cscale}
Cw_can_2 can_2 vss {cw*cscale}
Cw_cxn_1 cxn_1 vss {cw*cscale}
Cw_cxn_2 cxn_2 vss {cw*cscale}
Cw_krp_1 krp_1 vss {cw*cscale}
Cw_krp_2 krp_2 vss {cw*cscale}
Cw_krs_1 krs_1 vss {cw*cscale}
Cw_can can vss {cw*cscale}
Cw_cxn cxn vss {cw*cscale}
Cw_krp krp vss {cw*cscale}
Cw_vkp vkp vss {cw*cscale}
Cw_map_1 map_1 vss {cw*cscale}
Cw_mxp_1 mxp_1 vss {cw*cscale}
Cw_pbm_1 pbm_1 vss {cw*cscale}
Cw_pbd_1 pbd_1 vss {cw*cscale}
Cw_pbc_1 pbc_1 vss {cw*cscale}
Cw_rep_1 rep_1 vss {cw*cscale}
Cw_mxd mxd vss {cw*cscale}
Cw_pb pb vss {cw*cscale}
Cw_vcn vcn vss {cw*cscale}
Cw_rep rep vss {cw*cscale}
Cw_z1 z1 vss {cw*cscale}
Cw_m2_1 m2_1 vss {cw*cscale}
Cw_g g vss {cw*cscale}
Cw_gf gf vss {cw*cscale}
Cw_ce ce vss {cw*cscale}
Cw_vbd vbd vss {cw*cscale}
Cw_vhi vhi vss {cw*cscale}
Cw_vlo vlo vss {cw*cscale}
Cw_vbf vbf vss {cw*cscale}
Cw_vb vb vss {cw*cscale}
Cw_d1 d1 vss {cw*cscale}
Cw_d1b d1b vss {cw*cscale}
Cw_pcb1 pcb1 vss {cw*cscale}
Cw_pn1 pn1 vss {cw*cscale}
Cw_d2 d2 vss {cw*cscale}
Cw_d2b d2b vss {cw*cscale}
Cw_pcb2 pcb2 vss {cw*cscale}
Cw_pn2 pn2 vss {cw*cscale}
Cw_pch1 pch1 vss {cw*cscale}
Cw_ft ft vss {cw*cscale}
Cw_fbm fbm vss {cw*cscale}
.ends ldo
