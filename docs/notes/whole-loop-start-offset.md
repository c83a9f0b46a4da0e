# Whole loop at tt: the transistor ring starts 0.34 % slower than the model's, and the run ends unsettled

**Seen.** In the CI run (schematic, tt), the whole transistor loop started with a frequency error
of -3,391 ppm where the bench had planned -600 ppm, and its 199 ns run (sized from the model for
-600 ppm: the model's lock window end plus the margin) ended with the phase error at 30 to 40 ps
and drifting 10.9 ps over the last ten cycles: `whole_locked` 0, so `locked` 0 and row lock_tt,
met by the first loop, missed. The model, started from the same measured error, followed the
transistors within 13.6 % of the step (its own error was 38 ps at 168 ns: it had not settled
either). The ten-cycle runs, preset at the fitted lock voltage, started 2,159 to 3,637 ppm off at
every corner (2,959 ppm at tt): the same offset.

**Cause.** The preset sets vreg on the model's value (the regulator's fitted law is corrected on
the operating point, mirquad.loopdeck.preset_on_vreg), so what remains is the ring: the fit
measures the ring group's f(vreg) with vreg from an ideal source through 0.2 ohm, and at the top
level the same average vreg, supplied by the regulator with the ring's current ripple on it, gives
a ring 0.2 to 0.4 % slower. The fit's tolerance (5 % on the curves) never saw it.

**Fix (not made yet).** Fit the ring on its regulator at the operating point (or measure the
top-level ring's offset once at each corner and carry it in the fit), so that the whole loop's
start is the planned one and its run, sized from the model, is long enough; or size the whole run
from the start measured at its alignment (a second segment continued from the first's end). Until
then the row lock_tt fails in CI.

**After it.** The same whole-loop start at tt run for 290 ns after the step instead of 199 ns (a
scratch run of the bench's whole_run): still not locked, the error over the last ten cycles
averaging 14.7 ps and the frequency within 80 ppm, but drifting 3.8 ps (limit 2); the model agreed
within 13.6 %. The loop settles on the slow tail that the large start excites; the start is what
to fix.
