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

**ff_cold, looser settings.** The loop bench at ff_cold was the longest job of the next CI runs
(60 minutes: its ten-cycle run at chgtol 1e-16 took 52,391 time points for 97 ns, 3.6 times tt's
14,429). Over the first 20 ns of that deck, run alone: chgtol 1e-16 with the default trtol 7,
10,227 points and 38,645 Newton iterations; with trtol 14, 6,577 and 30,296; chgtol 2e-16, 8,230
and 33,481. What stopped: the defaults at a 5 ps maximum step (at 23 ns, a refresh swap; the
first 20 ns ran in 4,103 points), chgtol 1e-15 (3.2 ns), reltol 3e-3 (7.2 ns), itl4 50 and the
ring's reset released over 0.2 or 1 ns (4.3 to 5.5 ns), and chgtol 3e-16 in the settling deck
(32 ns), which has no kit load and no transistor ring: the stop is not the kit load's edge
alone, and the gate bench's cause (the cards' gate tunnelling with femtofarad nodes that the
default chgtol leaves out of the step control: the note on the gate bench's time step) fits it.
ngspice's `option` command between a stop and `resume` does not reach the running transient (a
test deck kept its first chgtol), so a run can't change its step control part way. The whole
ten-cycle run at chgtol 1e-16 with trtol 14 (the loop bench at ff_cold, two-run form, run
alone): 31,932 points and 151,039 iterations where trtol 7 took 202,758 in CI, count and sign
right, but its start read -1,156 ppm where trtol 7 reads +43 ppm: the looser step control moved
the ring's frequency by about 0.12 %, past row cycles_start's 300 ppm. Not taken: ff_cold stays
at chgtol 1e-16 with trtol 7, and its runs now start there (benches/pll.py, START_TRY) rather
than lose a first try at the defaults in each of its two runs.

**The top-level offset is partly numerical.** That 0.12 % for a looser truncation control
is the size of the top-level ring's offset from the fitted ring (`ring.top_ratio` 0.9978 to
0.9981 at tt, ss_cold, ss_hot and ff_hot, where the loop decks run at the defaults; 0.99989 at
ff_cold, the one corner that runs at chgtol 1e-16, with ff_hot's band and pump code and about
its vreg; the two ss corners agree with each other, so temperature does not explain it; the note
on the whole loop's start). The default chgtol leaves the femtofarad nodes out of the step
control, so part of that offset could be the whole deck's numerical error rather than the
regulator's ripple. Rows cycles_start and top_offset can't see it: `make fits` measures the
ratio on the same deck with the same numerics as the bench. Run since: the short ratio deck
(`measure_top_ratio`, 51 ns) at tt at chgtol 1e-16 read a ratio of 0.999071 against the committed
0.997962 at the defaults: 0.11 % of tt's 0.20 % offset is the default step control, and 0.09 %
remains at chgtol 1e-16 (0.01 % at ff_cold). So the whole loop at tt, at the defaults, runs its
ring about 0.1 % slow for numerical reasons, which the fits' ratio folds away. Open: the loop decks
at chgtol 1e-16 at every corner (at ff_cold 3.6 times tt's time points at the defaults) or a step control between
(listed, `top-offset-numerics`).
