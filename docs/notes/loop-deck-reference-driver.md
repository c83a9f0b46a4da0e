# Loop decks: "timestep too small" from the reference's kit inverter

**Seen.** The settling deck of the two-run form (pllcore on transistors, the ring and divider
behavioural) stopped with "timestep too small" a few ns after the first reference edge, at any
maximum step from 5 to 20 ps; the whole deck stopped the same way at the edge that followed a
change of the reference's timing (the phase step).

**Cause.** The reference and the duty detector's clock were driven by a kit inverter (INVx1 from
the kit's extracted cells) from an ideal pulse. Its parasitic network with the PFD's input gives
a sub-femtofarad node that ngspice's step control could not follow at the pulse's 10 ps edges
with these cards (the gate's bench met the same thing: the note on its time step).

**Fix.** The reference and the detector's clock come from a PWL source through 200 ohm
(`mirquad.loopdeck.R_CLK`), a real source impedance, with 10 ps edges; the kit cells stay only
where they are loads (BUFx2 and BUFx4 on the outputs). The settling deck then runs at the
default options with a 10 ps maximum step (it still stops at 20 ps), the whole deck at 6.67 ps
(50 points a 3.0 GHz cycle).
