# Ring bench: CI time (the design review, R19)

**Seen.** The `ring` bench ran the ring group (regulator, ring, eight phase buffers and the whole
stages behind them: about 650 devices) once a band, 98 ns each at a 3 ps maximum step: 61 to 70
minutes a corner in CI, against a share of 10 core-minutes a corner (the architecture, Budgets).
One band of it at tt, run alone before any change: 682 s, 32,595 time points (20.9 ms a point).

**Cause.** Eight start-ups where one serves; windows of 3.5 to 18 ns where the ring needs well
under one; the whole divider chain, the output buffer and fifteen extracted kit inverters as
loads and drivers; a step set for 3 GHz at every level; and, with the resized cells, a Newton
loop chasing the leakage of wide off devices.

**Fix.** Each change, measured at tt on one core (the machine was shared: wall times carry
about 20 % of load; time points and Newton iterations, from ngspice's `rusage`, do not).

| change | before | after | figures |
|---|---|---|---|
| 1. each phase buffer loaded by its next stage's input only (the first 2/3 cell, one corrector, their copies, the quadrature outputs' 5 fF and kit BUFx2); control bits from DC or PWL levels through 1 kOhm, no kit inverter; KLU | 20.9 ms a point (one band, 650 devices) | 16.6 ms a point (477 devices; 37,195 points in 618 s) | band 7 at 0.20 / 0.35 / 0.50 V: 0.47 / 2.70 / 4.97 GHz, as the whole-chain loads within 1 % |
| 1a. KLU alone (first-loop cells, 20 ns of start-up) | 150 s | 140 s | same waveforms |
| 2. one start-up a corner, every band in one transient, vc rising through 5 common levels plus the taps and VDD; frequency from the merged rising edges of the four quadrature outputs (a window needs 3/4 of a period, not two) | 8 runs, 784 ns | 1 run, 234 ns, 78,863 points, 1,462 s (first-loop cells: band 0 runs at 0.33 GHz at 0.20 V, so 3.3 ns windows) | band 4 at 0.20 / 0.35 / 0.50 V: before 0.435 / 2.506 / 4.603 GHz, after 0.435 / 2.461 / 4.584: the old 0.35 V reading was 1.8 % high, its window (1.4 to 3.5 ns after a 50 mV step) holding the regulator's overshoot (vreg 0.3537 V against 0.3510 V settled) |
| 3. abstol 100 pA, vntol 10 uV | first-loop cells: 2.85 iterations a point, 153 s for 20 ns; resized cells: 7.1 a point, 479 s for 45 ns | 2.46 a point, 133 s; 2.84 a point, 196 s | vreg within 10 uV and frequency within 0.05 % over the start-up |
| 4. resized cells in the tree (ring, buffers, regulator with vreg = 0.5 vc + 0.325 VDD, 133 devices), one run | | 189 ns, 80,776 points at 2.35 ps, 3.35 iterations a point, 1,934 s | see the run below |
| 5. the transient continued in segments, each at its own step from the rule; each window one period at its point's floor | 1,934 s | 824 s wall (811 s of analysis, 26,061 points, 4.03 iterations a point; `signoff sim ... ring --corner tt` beside seven other ngspice threads) | every row met at tt: fmin 0.995, fmax 5.48 GHz, overlap 57.8 %, reach margin 109 mV, Kvco 6.58 GHz/V in band 3 |
| 6. the start-up preset: from the ramp (no .ic) only until the ring runs, then the regulator's and bias block's nodes set from a run of those blocks alone; first window once vreg holds (below) | tt: 5,856 + 4 x 1,008 points to the first window at 67 ns; bench 26,061 points, 599 s wall (220 s to the first window); ss_cold: 5,856 + 7 x 1,008 points to 91 ns; bench 28,329 points, 762 s wall (beside other runs) | tt: 5,856 + 2 x 508 points and two presets of 5 to 7 s to 43 ns; bench 23,213 points, 552 s wall (168 s to the first window; the two tt runs side by side, one core each, on a shared machine); ss_cold: 5,856 + 1,008 + 2 x 508 points to 51 ns; bench 21,498 points, 630 s wall (beside other runs) | every printed figure within 0.2 % (frequencies), 1 mV (reach margin) and 3 % (Kvco) at both corners: the table under Start-up preset |

**Segments (change 5).** ngspice keeps one maximum step through a transient, and the rule's
step at the highest frequency measured (band 7 at VDD, 6.5 GHz: 3.1 ps) was paying for the
start-up and the slow levels too. The run is now the start-up with its first point, then one
segment a vc level; each segment continues from every node voltage at its predecessor's end
(`.ic` on all 700 nodes, the devices' internal nodes left to the operating point that those
force) and takes its own step, 50 a cycle at a bound on its highest frequency: the frequencies
measured so far, grown by 4 % a 10 mV of vc, or four times the fastest band for a band not yet
measured; a segment that measures more runs once more at its own step. Check against an unbroken
run (resized cells, tt, start-up cut at 20 ns while vreg rose at 0.1 V/ns): vreg within 30 uV,
ph0's edges within 1 ps, frequency within 0.01 % over the next 15 ns.

**Start-up preset (change 6).** The regulator settles 32 ns (tt) to 48 ns (ss_cold) after the
ring is seen running: its
Vb filter (100 pF) charges through the start-up bypass until pulse 2 ends (68 ns after the ramp
at tt, 92 ns at ss_cold) and then holds, and the change-5 run paid for that at the ring group's
cost (4 chunks of 8 ns at tt, 7 at ss_cold, 21 to 38 s each). Now the run goes from the ramp,
with every node at 0 and no .ic (R7), to 35 ns, and on by 8 ns chunks until the quadrature
outputs show three rising edges in the last 2 ns (35 ns at tt; 43 ns at ss_cold, where the ring
has not started at 35 ns). Then every node of the regulator and the bias block, vreg and the
bias outputs take the levels that a run of those blocks alone leaves 200 ns after the same ramp
(100 ps step, about 5 s; both start-up pulses over, vreg moving under 50 uV in its last 50 ns,
or the bench fails), vreg loaded there by a resistor drawing the ring's current (measured
through a 0 V source between vreg and the ring); the ring's and buffers' nodes keep the run's
own. The run then goes on by 4 ns chunks until vreg's mean over a chunk's last 2 ns lies within
SETTLED_V (0.5 mV) of the preset's or the last chunk's.

One preset was not enough. The ring's current at the start is not its current at the settled
vreg (it goes as vreg^3.6 at tt to vreg^4.3 at ss_cold there): at ss_cold the first preset drew
0.21 mA where the ring then drew 0.30 mA; vreg sat 0.9 mV low 4 ns after the preset and 0.3 mV
low, still rising, in the first window 8 ns after it; band 0 at 0.20 V read 0.659399 GHz
against 0.661376 before, 0.30 % low. So a chunk whose ring draws more than 5 %
away from the preset's load sets the preset again at the current it measured (3 presets at most):
at both corners the second preset holds vreg within 30 uV over its chunk (tt 325.13 to 325.15 mV,
ss_cold 315.06 to 315.09 mV; the first windows read 325.14 and 315.07 mV against 325.07 and
315.11 mV before). A run continued 20 ns from a preset at tt (one preset, the split at 24 ns) held
vreg within 0.08 mV and band 0 at 0.20 V within 0.12 % (it rose by that much, vreg steady: a
slower state of the ring group that the start-up leaves, not traced); the first window's reading
carries that much besides its vreg.

Figures, before (change 5) and after, as printed (tt; ss_cold):

| figure | tt before | tt after | ss_cold before | ss_cold after |
|---|---|---|---|---|
| fmin_ghz, fring_lo_ghz (band 0, 0.20 V: the first window) | 0.994822 | 0.996751 (+0.19 %) | 0.661376 | 0.661559 (+0.03 %) |
| fmax_ghz | 5.48004 | 5.48025 | 4.2773 | 4.2769 |
| overlap_pct | 57.7859 | 57.7848 | 61.1741 | 61.2097 |
| f_tap_lo_ghz | 1.08273 | 1.08373 (+0.09 %) | 0.703615 | 0.702252 (-0.19 %) |
| f_tap_hi_ghz | 5.25425 | 5.25419 | 3.9045 | 3.90672 (+0.06 %) |
| fring_hi_ghz | 6.08833 | 6.08978 | 4.62763 | 4.62521 |
| reach_margin_mv | 108.66 | 108.221 | 118.747 | 119.69 |
| kvco_ghz_per_v | 6.58078 | 6.53326 (-0.7 %) | 7.71229 | 7.62096 (-1.2 %) |
| monotonic, reach, started; band_n12 | 1, 1, 1; 3 | 1, 1, 1; 3 | 1, 1, 1; 7 | 1, 1, 1; 7 |
| step_ps | 2.70341 | 2.70331 | 3.46359 | 3.46391 |
| sim_ns | 136.486 | 112.483 | 170.903 | 130.939 |

In the table behind them (tuning.csv) the points agree within 0.3 % except at the level that
ran while the regulator's pulse 1 ended in the change-5 run (85 ns after the ramp at tt, 110 to
120 ns at ss_cold): there the fast divider lets go of the divider taps and the current switches'
threshold vlo (0.40 VDD) jumps by up to 45 mV and takes 30 ns to come back; at vc = 0.275 V, on
that threshold, the regulator alone held vreg 0.19 mV high meanwhile. The change-5 run read the
0.275 V level (tt) up to 0.5 mV of vreg and 0.6 % high, the 0.266 V level (ss_cold) up to
0.9 mV and 0.8 % high, and the next level (ss_cold, VDD/2) up to 0.65 % off either way (high in
its first bands, low in its last). The preset is
taken after both pulses, so no window sees them now. Kvco moved with its band's points at those
levels and next to them.

**The other corners (change 6).** Run since at ss_hot, ff_cold and ff_hot (`benches/ring.py
--corner C`, beside other runs), against the last CI run's figures (change 5): time points
25,556 / 29,106 / 26,384 before, 20,538 / 24,971 / 24,879 after (Newton iterations a point 3.67 /
4.01 / 3.98 before, 3.62 / 4.24 / 3.92 after). Every row holds with the same margin: after
against before, fmin +0.08 / -0.13 / -0.02 %, fmax within 0.06 %, overlap within 0.15 points,
the taps within 0.36 % (the lower tap at ff_cold), reach margins within 0.4 mV, Kvco 1.4 / 1.1 /
0.6 % lower (at tt and ss_cold traced to the levels that the change-5 run read during the
regulator's pulse 1; not traced at these three corners).

| figure | ss_hot before / after | ff_cold before / after | ff_hot before / after |
|---|---|---|---|
| fmin_ghz | 0.822006 / 0.82265 | 1.32997 / 1.32827 | 1.52181 / 1.52149 |
| fmax_ghz | 4.06193 / 4.0597 | 7.01022 / 7.00726 | 6.58631 / 6.58775 |
| overlap_pct | 51.9363 / 52.0756 | 57.268 / 57.1887 | 50.3353 / 50.3548 |
| f_tap_lo_ghz | 0.871204 / 0.870848 | 1.48376 / 1.47849 (-0.36 %) | 1.66051 / 1.6618 |
| f_tap_hi_ghz | 3.77903 / 3.77788 | 7.00776 / 7.00478 | 6.58437 / 6.5858 |
| reach_margin_mv | 115.778 / 115.404 | 96.2827 / 96.557 | 88.9708 / 89.1144 |
| kvco_ghz_per_v | 6.24292 / 6.15405 | 5.96703 / 5.90003 | 4.63772 / 4.61032 |
| monotonic, reach, started; band_n12 | 1, 1, 1; 7 both | 1, 1, 1; 1 both | 1, 1, 1; 1 both |

**Windows and their error.** A window opens SETTLE_VC_NS after a vc step, SETTLE_BAND_NS after a
band switch, the first once the start-up has found vreg settled, and lasts one period of the
point's floor (the band's own frequency at the level before, or the fastest lower band's), at
least 0.3 ns.
The values come from the per-period frequency after each change in the single run of change 4:
- start-up (change 4, before the preset of change 6): vreg is 2.9 mV short of its value at
  45 ns, 0.6 mV at 55 ns, 0.25 mV at 60 ns (the regulator's start-up, which follows the bias
  block); at 0.64 %/mV of vreg (band 0 at 0.20 V) the first window at 55 ns reads about 0.4 %
  low. With the preset the first window's vreg holds within 30 uV (Start-up preset);
- a 75 mV vc step: within 0.4 % of the level's later reading 3.5 ns after the step (the tail of
  the regulator's settling); a 200 mV step to VDD: within 0.6 % at 4.5 ns;
- a band switch (a load step on vreg): within 0.4 to 1.0 % at 0.6 ns, the widest bands (6, 7)
  slowest, within 0.3 % at 2 ns.
So each frequency carries up to about 1 % of settling error, low. At the rows' margins that is
under 4 mV of vc in the reach figure (spare 20 mV) and nothing in range, overlap or the taps;
Kvco, a slope over 75 mV, carries up to about 5 %.

**Left.** The start-up's first part, from the ramp to 35 ns at 6 ps (5,856 points, about a
sixth of the bench's analysis time), is now its largest single part: the regulator's start
stops the transient with "timestep too small" at vc at a 10 or 20 ps maximum step (22 to 28 ns
after the ramp). The ring runs from 21 ns at tt; a split at 24 ns ran (tt, one preset) but
needed three settling chunks and saved nothing. A ring current at the settled vreg known before
the first preset (a fitted power law of the start's own record) would save one 4 ns chunk a
corner. At 8 ps the continued parts still stop now and then: s0 at tt after the second preset,
every run (run again at 4 ps, about 10 s), and s3 at ss_cold in the change-5 run.
