# cp: UP/DN mismatch at out = 0.50 V, ss_hot: the replica amplifier's headroom (not adopted yet)

**Seen.** -4.0 to -5.5 % at out = 0.50 V, ss_hot, in the pump's development deck
(`benches/dev/cp_tb.sp`), against 3 %: UP falls short.

**Cause** (code 15, UP then DN on, out swept 0.20 to 0.50 V, ss_hot, schematic). The UP half
loses the headroom, but not where the replica loop could not follow: at out = 0.50 V the UP
stack has 0.141 V (0.100 V on its lower device, 0.041 V on its upper one) and the switch
0.024 V, so UP moves by 1.1 to 1.3 % for each 10 mV that the replica node rep sits away from
out (the runs below).
The replica amplifier A2 puts rep 50 mV below out there (15 mV above it at 0.20 V): its PMOS
diode loads (2 fins, some 5 uA each) need Vsg of about 0.33 V at ss_hot, so their drains sit at
0.33 to 0.38 V, under the input gates at 0.50 V; the input on out (Nm2) is left with a Vds of
21 mV, the one on rep (Nm1) with 66 mV, both in triode, and the pair no longer compares. The
range of the pbias diode was not the limit: the injection was 7.9 uA of its 0..10 uA and the
diode 5.3 uA of its 2.5..12.5 uA.

**Attempts** (copies of the cell; code 15 deck at ss_hot, then the development deck, codes 4,
8 and 15, out 0.20 to 0.50 V):
1. A wider loop range, I0 12.5 -> 20 uA and A2's tail 10 -> 16 uA: worse, +10 % at 0.45 and
   0.50 V and rep up to 69 mV above out (ss_hot, code 15): the larger tail asks more Vsg of the
   same loads and pushes the inputs further into triode.
2. A2's three load devices (Nm4, Nm5, Nm6) 2 -> 8 fins (about 0.6 uA a fin, so Vsg falls): the
   inputs keep 105 and 144 mV of Vds at 0.50 V; code 15 reads +0.37 to -3.45 % (ss_hot), rep
   27 mV below out at 0.50 V. What is left is the loop's finite gain: A2's pair has to be
   unbalanced to move the injection off its centre. (4 fins: -3.72 %.)
3. Attempt 2 plus the pbias diode (Nmda, Nmdb) 6 -> 5 fins, which moves the loop's centre
   toward the top of the window. Sized by a sweep of the diode: 6 fins -3.45 % at 0.50 V
   (ss_hot), 4 fins -1.80 % there but +3.16 % at 0.20 V at ff_hot (code 4); 5 fins centres
   both. Development deck on the copy (with the leakage parks of the leakage note), worst over
   codes 4/8/15 and out 0.20 to 0.50 V:

   | corner | committed cell (its header; ss_cold: this deck) | attempt 3 |
   |---|---|---|
   | tt | -1.2 .. +0.7 % | -0.77 .. +0.73 % |
   | ss_hot | -5.5 .. +2.8 % | -2.68 .. +2.55 % |
   | ss_cold | -2.35 .. +0.95 % | -1.13 .. +0.99 % |
   | ff_hot | -1.0 .. +3.05 % | -0.88 .. +2.81 % |
   | ff_cold | (not in the cell's figures) | -0.64 .. +0.57 % |

   100 ps pulse charge mismatch, codes 4/8/15: -1.6 / -1.0 / -0.7 % at tt, -0.2 / -0.9 / -1.2 %
   at ff_hot, +0.1 / -0.5 / -0.7 % at ss_hot, -1.2 / -0.8 / -0.6 % at ss_cold, -2.2 / -1.5 /
   -1.0 % at ff_cold. A2 draws no more current (same mirror ratio, same tail). A 0.3 V step
   of out in 1 ns with UP on (code 15, own transient deck, sampled 2 to 100 ns after each
   step, ss_hot and ff_cold): UP comes back in about 100 ns, as with the committed cell, with no
   ringing seen; its excursion in the first 40 ns is larger (at ss_hot down to 6.7 uA against
   21.6 uA after the step down). The pump sees no such step in the loop.
   (A 2:1 fold mirror with I0 17.5 uA for twice the loop gain read -4.45 % at 0.50 V, ss_hot:
   its centre sat too low; not carried further.)

**Recommended:** attempt 3 with the leakage parks, as one change of the cell. In the fit: the
pump's current at out = VDD/2 moves by under 0.1 % (code 8 UP at 0.35 V, tt: 40.77 -> 40.81 uA;
DN unchanged), the output capacitance not at all (switches unchanged); what moves is the UP/DN
mismatch over the window.

**Adopting it needs** the cell change, a rerun of `benches/dev/cp_tb.sp` at five corners, the
refit of all five corners (`make fits`) and the loop's reruns.
