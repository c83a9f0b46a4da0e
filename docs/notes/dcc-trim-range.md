# dcc: the trim ran out of codes at tt and ff_cold; its LSB is over 0.3 % at the ss corners

**Failure.** With the first networks (x capacitor 14.5 fF, always-on paths 6k, legs from 17.8k)
the dcc bench (schematic, seeds 1 to 8 of Xdcc, Xob and Xdcd, inputs 44/50/56 %, run outside
signoff) ended trims at an end code:
- tt: duty_err_pct 0.608, trim_fail on 2 of 24 trims (seeds 5 and 6 at 56 % in, both passes at
  code 0, ck_wr left at 50.49 and 50.61 %); seed 1 at 56 % in ended at code 3.
- ff_cold: duty_err_pct 0.986, trim_fail on 5 of 24 (seed 2 at 44 % in at code 127, ck_wr
  49.01 %; seeds 1, 4, 5, 6 at 56 % in at code 0, up to 50.98 %).
The row was met at both, by 0.01 % at ff_cold, only because the end codes happened to lie near
50 %.

**Cause.** The x ramps are RC edges of 64 ps (mid code, tt) to 87 ps, in half periods of 147 to
187 ps: they settle only partly, so what is left of one edge moves the next. The chain amplifies
its input's duty error (seed 1 at code 64, tt: a 44..56 % input gives 41.6..62.5 %, a gain of
1.74; about 1.3 at ff_cold, where the cell's earlier header had 44 % in reaching 50.9 % at code 127
and 50 % in 58.8 %) and its own mismatch (seeds 1 to 8 at code 64, 50 % in: 48.8 to 53.5 % at tt;
at ff_cold their 50 % codes spread over 27 codes, about 3.5 %). The trim had to cover about ±(6 % x gain + the seeds'
spread + the detector's offset), not ±(6 % + ...), and the first networks gave ±9 % at ff_cold.

**Attempts** (development sweeps of the bench's own chains, codes 0, 64 and 127, seeds 1 to 8,
the three inputs; margin = how far the worst seed gets past 50 % at the end code: 44 % in at code
127, 56 % in at code 0; slope = the steepest seed's mean duty step over codes 0 to 127):

| networks (x cap, always-on, leg scale) | ff_cold margins | ss_hot slope | other |
|---|---|---|---|
| first: 14.5 fF, 6k, 1.0 | about -1.0 / -1.0 % (bench: trim_fail) | 0.29 %/code (cell's header) | |
| A: 12 fF, 7.2k, 0.67 | +2.48 / +2.46 % | 0.373 %/code | ss_hot margins +11.5 / +5.4 % |
| B: 10 fF, 7.7k, 0.53 (faster mid-code edge, 42 ps) | +2.87 / +2.84 % | 0.368 %/code | the ss_hot to ff_cold slope ratio stays 2.07 |
| C: 12 fF, 7.0k, 0.72 (adopted) | +1.67 / +1.65 % | 0.347 %/code | ff_hot +1.68 / +0.97 %; ss_cold 0.365 %/code |

C is built with the always-on paths split 7.15k (pull-down) / 6.85k (pull-up), which moves code 64
down by about 2 codes where the ff corners' centre sat high (ff_hot's 56 % margin was the
smallest). The bench with C (signoff sim, schematic, the detector of that time) ends no trim at
an end code at any corner: duty_err_pct 0.209 at tt, 0.335 at ss_cold, 0.322 at ss_hot, 0.250 at
ff_cold, 0.188 at ff_hot, with codes from 15 to 111 at tt, 17 to 103 at ss_cold, 12 to 103 at
ss_hot, 10 to 122 at ff_cold and 7 to 123 at ff_hot (the tightest: 4 codes, about 0.7 %, left at
ff_hot and 5 at ff_cold).

**Not met: LSB <= 0.3 % at the ss corners.** The steepest seed's mean step is 0.347 %/code at
ss_hot and 0.365 at ss_cold with C (0.29 with the first networks, which lacked range at ff_cold).
The trim gain follows rscale*cscale (1.32 against 0.72, 1.83:1) and, on top, the chain's own gain
(2.0 at ss_hot against 1.2 at ff_cold), so the swing that ff_cold needs (about 20 % over 127
codes) is over 38 % at ss; B's faster mid-code edge did not change the ratio. The residual after
the trim at ss is in the bench's duty_err_pct (0.32 % at ss_hot, 0.33 % at ss_cold).
Single steps are wider than the mean (seed 1, 50 % in, every code): the largest is 0.517 % at tt
and 0.359 % at ff_cold, both at 3->4 and the other carries into bit 2, which has no carry
correction (bits 6..3 were corrected on the first networks), and 0.746 % at ss_hot at 15->16; all
three are monotonic. Bit 2 alone made 20 % weaker (194k) moved the largest tt step to 15->16 and
7->8 (0.666 and 0.608 %): the corrections of bits 2 to 6 have to be tuned together, at more than
one corner, which was not done. Next steps (not run): a trim gain that tracks the
period rather than R*C (a ratio of two matched delays), or a coarse range bit set per corner
before the search, which the controller's 7-bit rule does not have.
