# The off-current run: its length, its step control, and what draws the current

The loop bench's off-current run (mirquad.ioff, R23) simulates the whole transistor top level
with `en` and `gate_en` low and the reference running, from every node at 0. Two failures on
the way to its present form, both on the cells as they stood before the off states of the
buffers, the gate and the bias were built (tt, schematic, development runs of this change):

1. **A window too early.** The first form ran 16 reference periods (64 ns) and averaged the
   last 8. The current had not settled there: by block, the duty detector's averagers were
   still charging through their 600 kOhm (2.7 uA in the first 8 ns, 0.62 uA at 56 to 64 ns),
   the regulator's share fell from 4.4 to 3.9 uA over the window and the gate's from 3.5 to 3.4.
   The window's halves agreed within 0.03 % only because the phase buffers' 3.85 mA through
   current buried them. Fix: 64 periods (256 ns), the figure over the last 16 (64 ns from
   192 ns), and a settle test on the window's halves (5 % of the larger plus 50 nA) that fails
   the run. At 256 ns the detector draws 0.06 uA; the regulator still falls about 3 % every
   32 ns (2.76 to 2.68 uA over the window), the divider 0.5 % (5.21 to 5.18 uA): the figure
   reads those two a little high, not low.
2. **The step control.** At ngspice's defaults (KLU, abstol 100 pA, vntol 10 uV) with a 20 ps
   largest step, the 256 ns run stopped at 86.6 ns ("timestep too small" on `refclk` at a
   falling edge); a 100 ps largest step stopped it at its first edge. chgtol 1e-16 ran it:
   366 s of one core at tt. The bench tries chgtol 1e-16 first and keeps its own order of
   numerics, so that a stop here never sends the loop's own runs at the corner to slower
   numerics.

What drew the 3,864 uA at tt (each block of `mirquad` and `pllcore` on its own supply source in
a renamed copy of the two levels, 256 ns, chgtol 1e-16, averaged from 192 to 256 ns): the eight
phase buffers 481.4 uA each (R23's failing case), the divider 5.20, the gate 3.27 and its
refresh clock 0.95 (both run on the reference, with no enable then), the regulator 2.72
(still falling), the pump 0.075, the duty detector 0.068 (6.8 uA before its tail's enable
switch), the rest 0.12 uA together.

On the cells with the buffers' enable and tail bias, the gate's `gen` and the bias block's new
output as they stood part-way through that work (the same run, tt): 10.87 uA (10.92 then 10.81
over the window's halves), over the 10 uA of the Budgets: the divider 5.15 uA with its clock
stopped (the largest share, unchanged by the buffers' off state), the regulator 2.72 (still
falling 3 % every 32 ns), the gate's refresh clock 0.91 (the reference still toggles its input
with `gen` low; the gate itself 0.014), the four quadrature buffers 0.36 each and the other four
0.09 each, the pump 0.075, the detector 0.068, the rest 0.14 together.
The same cells at the other corners (same run and window): ss_cold 3.15 uA (the regulator
1.08, the refresh clock 0.88, the divider 0.69), ss_hot 50.9 (the regulator 18.3, the divider
9.33 and rising 0.68 uA every 32 ns, the eight buffers 19.6, the refresh clock 0.95, the pump
0.75), ff_cold 16.0 (the divider 12.3, the regulator 1.69, the refresh clock 0.94), ff_hot 87.9
(the regulator 32.1, the divider 12.0, the eight buffers 37.0, the pump 1.42, the refresh clock
1.05). Each run 269 to 301 s of one core at chgtol 1e-16. The regulator's share at the hot
corners holds vreg at 1.1 to 1.4 mV across the stopped ring: its pass device's leakage.
