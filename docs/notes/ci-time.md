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
| loop: ff_cold's runs start at chgtol 1e-16 (benches/pll.py, START_TRY) | each run lost a first try at the defaults (3 to 6 ns into the ten-cycle deck, 45 to 96 ns into the settling deck) | no first try at the defaults |
| loop: the step one divider period after the last edge read, not two (mirquad/loopdeck.py) | | 4 ns less in every aligned run |
| loop: the whole loop 20 ns past the model's window, not 50 | 247 ns at tt | 213 ns |
| cbtg: the Ron run beside the cold start; the cold start measures the regulator's input itself | 571 s at tt in CI (Ron 107 s, then the cold start 463 s) | 327 s at tt beside other runs, every figure within 0.02 % |
| model: the pump and the ring's phase noise start at once on the committed fit's point, checked against the fresh ring part (mirquad/fit.py, early_point) | 256 s at tt beside other runs | 142 s, the fit identical |
| ring: the start-up preset (the note on the ring bench's CI time, change 6) | 26,061 points at tt, 28,329 at ss_cold | 23,213 and 21,498 |

Tried and not taken, at ff_cold on the ten-cycle deck (the note on the loop decks' cost): a
looser step control that runs through (chgtol 1e-16 with trtol 14: 25 % fewer Newton
iterations) moved the ring's frequency by 0.12 %, past row cycles_start; the rest stopped
(the defaults at a 5 ps step, chgtol 1e-15, 3e-16 in the settling deck, reltol 3e-3, itl4 50, a
slower ring reset; 2e-16 was run over 20 ns only), and ngspice's `option` between a stop and `resume` does not reach a running transient.
Nor a shorter preset: the aligned runs' T_A of 20 ns instead of 28 (four refresh swaps under the
hold, not six) put 0.60 fC on the filter around the enable where 28 ns puts 0.19 fC (ten-cycle
run at tt, `cycles_q_start_fc`).

**Check.** The whole loop's lock, judged on the second CI run's own waveforms cut short: locked
from 10 ns past the model's window (drift 1.64 ps, frequency 33 ppm), at 20 ns drift 0.72 ps and
8.0 ppm, as at 30 and 50 ns. The CI run after these changes gives the wall times in the README.
