# vhold_tb: transient step collapsed where hold rises

**Seen.** With a 100 ps (later 50 ps) maximum step, the settling transient stopped at about
1.05 ns, where hold rises, with `Timestep too small` at a node of the kit driver (or at hold
itself with a resistor drive). The 10 ps step ran but took 7.7 minutes for one code.

**Cause.** The release of the hundreds of switch fins at once, with wire nets of 0.15 fF on
the stack middles, left the local truncation-error and charge tolerances unmet at any step at
the default `chgtol` (1e-14 C), so the step was cut until it underflowed.

**Fix.** The deck sets `trtol=1 chgtol=1e-18` and feeds hold through a kit buffer from a source
with a 100 ps edge (a static control, not a clock); the 1.6 us transient then runs at a 100 ps
maximum step in about 40 s a code. The cell is unchanged.
