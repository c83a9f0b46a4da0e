# div: at ss_cold the first cell stops swallowing above 5.6 GHz, under the ring's top plus 10 % (R9)

**Seen.** The divider bench at ss_cold (`benches/divider.py`, schematic): the ring group's
highest frequency, band 7 at vc = VDD, is 5.209 GHz (vreg 0.5257 V); at 1.1 times it, 5.730
GHz, the 45-degree buffer and the chain divide N = 8 right but N = 13 by 12 (three output
periods of 12.0000 input periods, duty 0.333): `div_ok = 0`. At the ring's lowest frequency
(0.1648 GHz) both moduli divide right, and so do both moduli at both ends at the other four
corners (tops of 7.22 GHz at tt, 5.06 at ss_hot, 9.40 at ff_cold, 8.37 at ff_hot).
Scratch runs of the bench's chain deck at ss_cold (taps at 0.5254 V, an earlier run's vreg):
N = 13 right at 5.50 and 5.60 GHz, 12 at 5.65 GHz; at 5.726 GHz N = 9 gives 8 and N = 11
gives 10, while N = 10 and 12 divide right. The chain's development deck
(`benches/dev/div_tb.sp`, clock from kit inverters, no phase buffer) gives the same at ss_cold:
N = 13 right at 5.0 and 5.5 GHz, 12 at 5.7 and 10 GHz. The chain's header still gives
"ss_cold: 1.0 to 10 GHz (the highest tried)".

**Cause.** The modulus loop between the first two 2/3 cells must close within one input period.
Cell 0 swallows an input period when, at the end of its Q1 = 1 period, its FFm has seen
Q1 & modin; modin is cell 1's modout, which cell 1 raises on the edge of o0, cell 0's own
output. Measured in the development deck at ss_cold, 5.5 GHz (181.8 ps a period): the input
edge to o0 rising 62.7 ps, o0 to cell 1's modout rising 83.9 ps, so modin rises 146.6 ps after
the edge, and the !modin inverter and the three-high pull-up of cell 0's FFm first stage (xm)
have 35 ps before the next edge samples it. At 5.7 GHz (175.4 ps) they have 29 ps, xm does not
rise, cell 0 never swallows and N = 8 + 4 n2 + 2 n1 + n0 loses its n0. Only the odd moduli use
this path; the loop between cells 1 and 2 runs at half the input rate and holds (N = 10 at
5.726 GHz).

**Fix (the design review, R9: where the chain can't divide right up to the ring's top plus
10 %, the regulator clamps vreg).** At ss_cold the ring's top must stay under 5.60 / 1.1 =
5.09 GHz, about 2 % under its 5.209 GHz now. Band 7 runs at 4.86 GHz at vreg = 0.500 V and
5.50 GHz at 0.549 V (`tables/ring_ss_cold.tsv`, ideal vreg; the bench's 5.209 GHz at 0.5257 V
lies 0.4 % above that curve), so vreg must stop at about 0.517 V, and at 0.51 V for a margin
near 2 % in frequency (5.00 GHz, 5.51 GHz at 1.1 times). The window's top needs vreg = 0.466 V
(vc = 0.50 V, the law) plus the law's 10 mV, so the clamp sits between 0.476 and 0.51 V at
ss_cold: 0.72 to 0.77 VDD. A clamp at about 0.74 VDD also leaves the window's top free at tt
(0.696 VDD needed) and ff (0.679 VDD), where it would lower the ring's top (tt 6.56 GHz at
0.5445 V, 0.778 VDD) with nothing lost. The note on the regulator's clamp window (its first
part, written for the regulator before this one) gives the clamp's difficulty: a transition of
25 to 40 mV between the window and the clamp needs a voltage-gain stage on the pass gate, not
a single weak-inversion pair.

**State.** Not fixed: the regulator has no clamp (pending `ldo-clamp`), and `cells/` is
unchanged. The other way, a faster modulus loop in the first two cells (their clock-to-output
and clock-to-modout paths, 146.6 ps of the 175 ps at 5.7 GHz), was not tried. Not run: the
chain's limit at the other corners (only that both moduli divide right at 1.1 times the
ring's top there), mismatch, doubled wire loads.
