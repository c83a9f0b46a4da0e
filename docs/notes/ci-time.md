# CI time: the order of signoff's pool, and the cuts (the design review, R19)

**Seen.** CI took 79 and 86 minutes on 8 cores in the two clean-clone runs of the repaired loop
(and 73 on the platform), where R19 allows 60. In the second run (wall minutes from each job's
folder times): ring 12.6 to 16.3 a corner, model 5.3 to 7.1, cbtg 9.5 to 10.8, loop 49.3 at tt,
23.8 to 26.5 at ss_cold, ss_hot and ff_hot and 60.2 at ff_cold; then the faults group, the
model bench again at five corners with the planted C2 slip, 6.5.

**Cause.** Three things on one path.
- signoff starts the jobs in the order of the rows that first name their bench, the
  specification's rows first: ring at five corners, then model, cbtg and loop, eight at a time,
  each job one core. The loop at tt is the sixteenth job and starts at the eighth job's end: the
  rings' (14 minutes in), whatever it costs itself. The loop at ff_cold is the nineteenth.
- The loop bench ran its runs one after another off tt (settling run, then the ten cycles), and
  at ff_cold the whole deck needs chgtol 1e-16 (the note on the loop decks' cost): its ten-cycle
  run took 2,856 s, 52,391 time points where tt took 14,429.
- The whole loop at tt ran 247 ns: the preset's 28 ns, the alignment (five divider edges, then
  two periods to the step), and 50 ns past the model's lock window.
The faults group starts when the last spec job ends, and adds the model bench's wall time.

**Fix.** Measured one change at a time (machine shared with other runs; time points and Newton
iterations from ngspice's `rusage` carry no load):

| change | before | after |
|---|---|---|
| loop: the settling run beside the ten-cycle run off tt (two ngspice runs, as at tt) | serial: ff_cold 755 + 2,856 s | the longer of the two |
| loop: ff_cold's runs start at chgtol 1e-16 (benches/pll.py, START_TRY) | each run lost a first try at the defaults (3 to 6 ns into the ten-cycle deck, about 45 ns into the settling deck) | no first try at the defaults |
| loop: the step one divider period after the last edge read, not two (mirquad/loopdeck.py) | | 4 ns less in every aligned run |
| loop: the whole loop 20 ns past the model's window, not 50 | 247 ns at tt | 213 ns |
| cbtg: the Ron run beside the cold start; the cold start measures the regulator's input itself | 571 s at tt in CI: Ron 107 s, then the cold start 463 s | at most the Ron run's 107 s less, the regulator-input run's 20 s more (327 s at tt beside other runs, not comparable with CI's load); every figure within 0.02 % |
| model: the pump and the ring's phase noise start at once on the committed fit's point, checked against the fresh ring part (mirquad/fit.py, early_point) | 256 s at tt beside other runs (CI: 424 s) | 142 s beside other runs, the fit identical: the phase noise's 164 s (CI) beside the ring part |
| ring: the start-up preset (the note on the ring bench's CI time, change 6) | 26,061 points at tt, 28,329 at ss_cold | 23,213 and 21,498 |

Tried and not taken, at ff_cold on the ten-cycle deck (the note on the loop decks' cost): a
looser step control that runs through (chgtol 1e-16 with trtol 14: 25 % fewer Newton
iterations) moved the ring's frequency by 0.12 %, past row cycles_start; the rest stopped
(the defaults at a 5 ps step, chgtol 1e-15, 3e-16 in the settling deck, reltol 3e-3, itl4 50, a
slower ring reset; 2e-16 was run over 20 ns only), and ngspice's `option` between a stop and `resume` does not reach a running transient.
Nor a shorter preset: the aligned runs' T_A of 20 ns instead of 28 (four refresh swaps under the
hold, not six) put 0.60 fC on the filter around the enable where 28 ns puts 0.19 fC (ten-cycle
run at tt, `cycles_q_start_fc`).

These runs take more than one core inside a job (the model bench up to three ngspice runs, the
cbtg and loop benches two), which signoff's pool does not count: its first wave, five ring jobs
and three model jobs, is 14 runs on 8 cores. What a cut gives in CI is what the CI run's wall
times show (the README), not the sums above.

**Check.** The whole loop's lock, judged on the second CI run's own waveforms cut short: locked
from 10 ns past the model's window (drift 1.64 ps, frequency 33 ppm), at 20 ns drift 0.72 ps and
8.0 ppm, as at 30 and 50 ns (it fails at 5 ns past: drift 2.15 ps). The whole loop at tt with
the one-period alignment and the 20 ns margin, run alone before CI: locked, 212.8 ns simulated
(32,217 time points, 183,795 Newton iterations where the 247 ns run took 212,420), settled in
85 ns, agreement 2.1 %, drift 0.85 ps, frequency -17.6 ppm from a -662 ppm start. The ten-cycle
run at tt with the one-period alignment: the same count, start (-102.5 ppm) and charge (22.66 fC
against 23.31 asked) as before, 90.8 ns instead of 94.8. The CI run after these changes gives
the wall times in the README.

**The CI run after these cuts** (clean clone, README): 77 minutes (spec 71, faults 6), against 79
and 86 before. The loop's runs off tt came down from 24 to 27 minutes a corner to 16 to 18, and
the model bench to 4.6 to 6.3; but the first wave's extra threads stretched the ring jobs to
14.4 to 17.5 minutes (12.6 to 16.3 before), so the loop at tt and ff_cold started 17 and 18
minutes in (14 and 17 before), and the cbtg bench gained nothing under that load (7.9 to 10.3).
The whole loop at tt took 47.8 minutes for 213 ns (49.3 for 247 before), the ten-cycle run at
ff_cold 53.1 beside the settling run's first 10 (47.6 alone before).

**Floor.** The loop's runs off tt now
take 16 to 18 minutes a corner; the whole loop at tt and the ten-cycle run at ff_cold set CI's
length, and neither can come in under R19's 60 minutes in its present form:
- the whole loop at tt is 183,795 Newton iterations of a deck of about 1,250 BSIM-CMG instances
  (about 14 ms an iteration, 5.7 iterations a point, every point at the rule's 6.67 ps): 43 to
  48 minutes of one core; the ten-cycle run at ff_cold, at chgtol 1e-16, about as long;
- their jobs are the pool's sixteenth and nineteenth, and start when eight and eleven jobs have
  ended: the five ring jobs alone hold five cores for 10 to 11 minutes each, and the first
  wave's extra threads (the model and cbtg benches' runs side by side) stretched them to 15 to
  18 minutes in this run (14 to 16 before);
- the faults group adds the model bench, 4 to 5 minutes, after the last spec job.
That is 57 minutes or more before any loss to scheduling. Each aligned run's first 50 ns are its
start (28 ns of preset for six refresh swaps under the hold, five divider edges read, one period
to the step): the cut that would bring both long runs down by about a fifth is a preset of the
gate's bootstrap nodes at their steady levels (a short run of the gate and its clock alone, as
the ring bench's regulator preset), so that the swaps under the hold are not needed (four
swaps put 0.6 fC on the filter at the enable, six 0.19 fC); not built.

**Attempts at R19's 60 minutes, recorded.** (1) The ring bench rebuilt: one start-up a corner,
segments at their own steps (61 to 70 minutes a corner to 14: the note on the ring bench's CI
time); the cbtg cold start on the regulator's measured input (the note on its wall time). (2) The
loop decks at ngspice's default step control instead of the gate's chgtol 1e-17, the run past the
model's window cut, the numerics carried between a corner's runs (the note on the loop decks'
cost): 79 and 86 minutes on clean clones, 73 on the platform. (3) This note's cuts: 77 minutes.

**With the controller's, quadrature, divider and wires benches (a later CI run).** The next clean
clone's CI took 84 minutes: spec 4,599 s, faults 392 s (the model's C2 slip at five corners and
the logic bench's lock-detector fault). The new jobs follow the loop's in the pool (quad 7.5 to
11.0 minutes a corner, wires 14.1 to 16.7, divider 4.9 to 10.1, logic 1.9), so they did not
delay the loop's start, but their threads beside the loop's two-thread jobs slowed all of them:
the loop at ss_cold, ss_hot and ff_hot 22.8 to 26.0 minutes (16.0 to 18.4 before), at tt 53.5
(47.8) and at ff_cold 58.4 (53.1). This is not a new attempt at the limit; the floor and the cut
above stand.

**With the dcc and flow benches and their faults (the CI runs of that change).** A clean clone's
CI, alone on the machine, took 50.7 minutes wall on 8 cores: spec 2,281 s, faults 718 s (four
faults now: the dcc bench again at five corners and the flow bench again add most of the faults'
time). The user time of `signoff run`, which `make signoff` now prints, was 18,925 s (315.4
core-minutes) against R19's 240. Under CI's pool the runs take about twice the CPU seconds that
the same runs take on a lightly loaded machine (the dcc bench's chains 575 to 655 s a corner
against 268 s at ss_hot outside CI; not traced). An earlier CI run of the same change, with a
release run beside it at nice 19, took 48.9 minutes and 298.5 core-minutes, with every figure the
same. Every bench ran in about half to two thirds of its wall time of the run before (the loop
at tt 33.7 minutes, at ff_cold 35.2; the ring 6.8 to 10.1 a corner): the machine, not the
design, since no bench's deck changed but the corrector's and the detector's.
