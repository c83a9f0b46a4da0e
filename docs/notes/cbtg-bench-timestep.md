# cbtg bench: ngspice stops with "timestep too small" on these cards unless chgtol is small

**Seen.** The gate's decks stopped with `Timestep too small ... trouble with node "ref"` (the node
named was only the first one in the matrix) at maximum steps of 80, 40, 30, 25 and 20 ps, and once
at 15 ps (ff_cold), at a random swap or during the supply ramp; a run at 20 ps reached 8 ns where
the same deck at 20 ps with a resistor on ref reached 40 ns. Relaxing reltol, vntol or abstol, KLU,
gmin, rshunt, itl4, maxord and trap instead of gear changed nothing. Where a run did finish at a
fixed 20 ps step, the mean Ron read 0.5 % apart between levels: numerical, not the circuit.

**Cause.** Two things together. The model cards turn on the gate-to-channel tunnelling current
(igcmod = 1): a copy of the TT card with igcmod = 0, or igc0mult = 0, ran the failing decks to the
end at 80 ps (a test only; the project's figures use the kit's cards unchanged). And with the
default chgtol of 1e-14 C, the truncation-error control ignores every femtofarad node (0.15 fF at
0.7 V holds 1e-16 C), so the step sits at its maximum through the logic's fast edges: the rawfile
shows steps of exactly the maximum across edges of 0.2 V in 20 ps, after which Newton fails at
every shorter step as well.

**Fix.** The decks set chgtol = 1e-17 (truncation control reaches the femtofarad nodes) with
trtol = 20, a maximum step of 80 ps, and gear (trap rang point to point on the kick capacitors'
edges: ±0.4 % on the gate current and 60 mV of false overshoot on the logic). A run that still
stops so is run again at chgtol = 1e-18, trtol = 7 (mirquad.gate.NUMERICS). At ff_cold the three
settings chgtol 1e-18/trtol 7, 3e-17/7 and 1e-17/20 gave Ron over the cycle of 520.4 to 532.0,
521.0 to 532.3 and 522.0 to 532.3 ohm; the 1e-17/7 pair itself stopped there. Each refresh cycle
still takes 250 to 300 time points, which sets the bench's wall time.
