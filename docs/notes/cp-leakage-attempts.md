# cp: leakage into out with en low, cause found and parked (not adopted yet)

**Seen.** The pump's development deck (`benches/dev/cp_tb.sp`, code 15, en low) reads 57 to
99 nA into out at ff_hot over out 0.50 to 0.20 V, against the 50 nA budget.

**Cause** (op of the cell at ff_hot, code 15, up = dn = 0, out held at 0.20 / 0.35 / 0.50 V,
schematic). With en low the sources are off and all four switches open, but the leg nodes
between source and switch float to where the off sources put them: each UP node pk sits at
0.721 to 0.724 V (VDD 0.735 V), because the off slvt source stacks (90 fins) leak more than the
off lvt switches; each DN node nk at 10 to 12 mV. The off lvt UP out switches therefore sit at
Vsg = 0 with Vsd = VDD - out and carry 79 + 40 + 20 + 10 nA into out at 0.20 V (Np3o, Np2o,
Np1o, Np0o); the off DN out switches carry 26 + 13 + 7 + 3 nA out of it. Net 99 nA at 0.20 V,
57 nA at 0.50 V. Gate current of the amplifier inputs on out is some pA. The leakage does not
depend on up/dn (the switch gates are gated by en).

**Attempts** (copies of the cell, each in the development deck and in a code-15 op deck):
1. Park the leg nodes while en is low: one 1-fin rvt NMOS from each pk to vss (gate enb) and
   one 1-fin rvt PMOS from each nk to vdd (gate en), plus one from dump to vss, which every
   other path leaves floating once the legs are parked. The off UP switch then sits at
   Vsg = out - VDD and the off DN switch at Vgs = -out. Leakage into out, up/dn = 00/10/01/11:
   +0.25 to -0.27 nA at ff_hot, +0.01 to -0.06 nA at tt (development deck on the copy), +0.10
   to -0.96 nA at ss_hot (the same with the match change too). With en high the parks are off:
   UP/DN at tt and ff_hot unchanged to 0.1 % (same deck). Op deck with the match change too:
   0.005 to -0.08 nA at ff_cold and ss_cold. Cost with en low: the off source stacks' leakage
   flows through the parks, not into out: the pump's supply with en low goes from 80 to 170 nA
   at tt and from 1.5 to 3.1 uA at ff_hot (op deck), against 10 uA for the whole IP at tt.
2. The out switches in rvt instead of lvt (same fins): 20.7 nA at 0.20 V, 12.3 nA at 0.50 V,
   ff_hot (op deck). Meets the budget but raises the switches' on-resistance in the 0.165 V of
   UP headroom at out = 0.50 V, where the match item already fails; not carried further.

**Recommended:** attempt 1, taken together with the match change (note on the pump's match at
the top of the window), so that one refit covers both. The parks touch neither out nor the
pump's current: the fit's pump current at VDD/2 and its output capacitance would not move; its
enable charge would (the legs start from the rails at en), which matters only before the bias
is up, since en rises with the bias.

**The deck at the cold corners.** The development deck's en-low DC sweep stops at ss_cold
(committed cell and copy alike) and at ff_cold (copy; the committed cell not run there) with
`Timestep too small` at out = 0.20 V, node `xhi.n_m0_d` (a kit inverter of the bench), after
its match and charge parts have printed; the deck exits 1. A plain op of the same state on the
copy converges: 0.005 to -0.08 nA into out at ff_cold and ss_cold.

**Adopting it needs** the cell change, a rerun of `benches/dev/cp_tb.sp` at five corners, the
refit of all five corners (`make fits`) and the loop's reruns.
