# Loop decks: the gate's chgtol made the whole deck four times slower

**Seen.** In the first CI run of the rebuilt cells, the ten-cycle run (the whole transistor deck,
about 70 ns) took 39 minutes at ss_hot, and the whole loop at tt was on course for well over an
hour. The first 20 ns of the tt ten-cycle deck, run alone beside the CI run: with the decks'
options of then (gear, chgtol 1e-17, trtol 20) still unfinished after 19 minutes; with ngspice's
default truncation control 259 to 289 s (3,095 time points, 5.5 Newton iterations a point); with
KLU, abstol 100 pA and vntol 10 uV as well, 275 s beside 289 s for the default in the same load.

**Cause.** chgtol 1e-17 was taken over from the gate's own bench, where ngspice stopped with
"timestep too small" without it (the note on the gate bench's time step). It puts every
femtofarad node of the ~1,000-device deck under the step control, so the step falls far below the
6.7 ps maximum that the frequency rule asks at 3.0 GHz. The loop decks, with the reference from a
PWL source through 200 ohm (the note on the loop decks' reference driver), run at the default.

**Fix.** The loop decks run first at ngspice's default with KLU, abstol 100 pA and vntol 10 uV
(mirquad.loopdeck.DEFAULT_OPTIONS); a run that stops with "timestep too small" is run again with
the gate's pairs (benches/pll.py, NUMERICS_TRIED), and says so. The runs now sit at their
maximum step (3,095 points for 20 ns at 6.7 ps), so the time goes with the simulated length: the
run after the model's lock window was cut from 60 to 30 ns past it.

**At ff_cold.** In the second CI run the ten-cycle deck at ff_cold stopped at 5.59 ns with
"timestep too small" at the defaults, and its retry at chgtol 1e-17 ran on for over half an hour.
The first 8 ns of that deck, run alone: the defaults with method=gear stopped at 3.8 ns; the
defaults with chgtol 1e-16 ran through in 175 s (3,347 points); chgtol 1e-17 with gear had not
finished in twice that. The retries are now the defaults, then chgtol 1e-16, then the gate's
pairs. Whether chgtol 1e-16 carries the whole ten-cycle run at ff_cold has not been run.

**ff_cold, the defaults' stop.** The platform's CI run that followed took 87 minutes; the first 9
ns of the ff_cold ten-cycle deck, run alone beside other work: at the defaults the step collapses
at 5.59 ns, on a fast output edge of the kit BUFx2 that loads ph180 (its extracted network swings
0.75 V in about 14 ps; the node ngspice names moves with the deck: en, refclk, band0). A 0.15 or
2 fF capacitor on en, 1 fF on each kit load's open output, or every kit resistor under 1 ohm
raised to 1 ohm: still stopped (at 5.59 or 4.25 ns). trtol 3 ran the 9 ns in 131 s (1,466
points) against 227 s (3,913 points) at chgtol 1e-16, but stopped later in the whole runs (13.9
ns in the ten-cycle deck, 28 ns in the settling deck). So chgtol 1e-16 stays the retry; a run
that stopped at the defaults now makes every later run of the bench at that corner start at
chgtol 1e-16 (benches/pll.py, run_deck), which saves the failed first try of the second run.
