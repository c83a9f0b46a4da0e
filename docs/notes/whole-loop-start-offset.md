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

**Fix.** The offset is measured on the top level and carried in the fit: `make fits` runs the
whole transistor deck preset at the model's lock voltage to its alignment (the divider's period
after the preset lets go, as the loop runs read their start) and stores the top-level ring's
frequency over the fitted ring's as `ring.top_ratio` (benches/pll.py, measure_top_ratio; `tools/fits.py --top-only` refreshes it alone).
The loop bench presets the whole loop and the ten-cycle run at the model's vc for the frequency
wanted over that ratio (top_vc), so the transistors start where the bench plans; the settling
run, whose ring is the fit's, keeps the model's own preset. The ratios, first read from one divider
period during the dip that the alignment's reference gap caused (the note on the loop decks'
reference gap), were 0.99704 (tt) to 0.99957 (ff_cold); read again from four periods with the
reference held high (schematic, one run each): tt 0.99792, ss_cold 0.99783, ss_hot 0.99800,
ff_hot 0.99804, ff_cold 0.99988; then once more with six refresh swaps under the hold (the committed values): tt 0.99796,
ss_cold 0.99782, ss_hot 0.99800, ff_cold 0.99989, ff_hot 0.99805. So the top-level ring runs about 0.2 % slower than the fitted
one; the rest of the 0.34 % seen first was the deck. The model
bench's fresh fit does not measure it (about 6 minutes of the whole deck a corner). The loop
bench's ten-cycle run reads it afresh: its preset (the model's vc for 3.0 GHz over the ratio,
about 1 mV of vc above the ratio run's) starts within `cycles_start` (now 300 ppm at most) only
while the committed ratio is current, and `top_offset_ppm` (row `top_offset`, 5000 ppm at most,
the old bound of `cycles_start`) holds the offset itself, so that a fault at the top level alone
is not folded away by the next `make fits`.

**After it.** The same whole-loop start at tt run for 290 ns after the step instead of 199 ns (a
scratch run of the bench's whole_run): still not locked, the error over the last ten cycles
averaging 14.7 ps and the frequency within 80 ppm, but drifting 3.8 ps (limit 2); the model agreed
within 13.6 %. The loop settles on the slow tail that the large start excites; the start is what
to fix.

**With the fix.** The loop bench at tt (`signoff sim signoff/mirquad.toml loop --corner tt`,
schematic, on the committed fits with the final deck, run beside the CI run): the whole loop
started at -662 ppm with a +100 ps step and locked (settled in 86 ns; over its last ten cycles
the error averaged -0.03 ps, drifted 0.67 ps, and the frequency was within 1.8 ppm); the model,
from the same measured start, followed it within 2.7 % of the step; 246.8 ns simulated in 50
minutes. The ten-cycle run started 102 ppm from 3.0 GHz (top_offset 2,141 ppm) and its filter
took 22.6 fC where the PFD's errors asked 23.4 fC.

**In CI.** The run on a clean clone that followed gave the same figures at tt (the runs are
deterministic) in 45.5 minutes of the loop bench. The offsets read afresh at the ten-cycle starts
were 1,976 to 2,158 ppm at tt, ss_cold, ss_hot and ff_hot but 65 ppm at ff_cold, where the
committed ratio is 0.99989 as well: why the fitted and top-level rings agree at ff_cold alone is
not found; the loop decks run at chgtol 1e-16 there, the others at the defaults, and whether
the numerics account for it was not run.

**Run since.** The ratio deck at tt at chgtol 1e-16 read 0.999071 against 0.997962 at the
defaults: about half of tt's offset (0.11 % of 0.20 %) is the default step control of the whole
deck, and 0.09 % remains at chgtol 1e-16, which the ripple may explain; the Cause above holds
for that part only (the note on the loop decks' cost, `top-offset-numerics`).
