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

**Windows and their error.** A window opens SETTLE_VC_NS after a vc step, SETTLE_BAND_NS after a
band switch, START_NS after time zero for the first, and lasts one period of the point's floor
(the band's own frequency at the level before, or the fastest lower band's), at least 0.3 ns.
The values come from the per-period frequency after each change in the single run of change 4:
- start-up: vreg is 2.9 mV short of its value at 45 ns, 0.6 mV at 55 ns, 0.25 mV at 60 ns (the
  regulator's start-up, which follows the bias block); at 6.4 %/mV of vreg (band 0 at 0.20 V)
  the first window at 55 ns reads about 0.4 % low;
- a 75 mV vc step: within 0.4 % of the level's later reading 3.5 ns after the step (the tail of
  the regulator's settling); a 200 mV step to VDD: within 0.6 % at 4.5 ns;
- a band switch (a load step on vreg): within 0.4 to 1.0 % at 0.6 ns, the widest bands (6, 7)
  slowest, within 0.3 % at 2 ns.
So each frequency carries up to about 1 % of settling error, low. At the rows' margins that is
under 4 mV of vc in the reach figure (spare 20 mV) and nothing in range, overlap or the taps;
Kvco, a slope over 75 mV, carries up to about 5 %.

**Left.** The start-up alone is a third of the bench (126 s for the first 45 ns, then four 8 ns chunks of about 35 s until vreg settles; the nine level segments take 548 s): the regulator settles about 55 ns after the
supply ramp, and its start stops the transient with "timestep too small" at vc at a 10 or 20 ps
maximum step (22 to 28 ns after the ramp), so the first segment runs at 6 ps instead of the 23 ps
that band 0's 0.88 GHz allows. A faster regulator start-up, or one that a coarser step survives,
is the largest saving left.
