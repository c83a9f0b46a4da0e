# Quadrature: the 16-seed spread; the biased buffers meet the row at tt and ff, not at ss

## The biased buffers (R23, R24)

**Now.** The cells here: every phase buffer's tail biased from the bias cell (its output ibuf, a
shared gate line, V/Rc), an enable that turns the tails off and holds node o at 0, and the four
quadrature buffers (ph0, ph90, ph180, ph270) a variant at four times the fins and current
(cells/phbufq.sp), the even taps' capacitors 27.9 fF less. The `quad` bench (schematic, the ring
group at an ideal vreg with the bias cell, 3.0 GHz in the band of the committed fit, delvtrand of
sigma 30 mV / sqrt(nfin) on every device of the ring and the eight buffers, seeds 1 to 16, at 300
points a period; run outside signoff with `--corner C`, two corners at once beside other jobs):

| corner | band | f at the fit's vreg (GHz) | f after the correction (GHz) | systematic (deg) | sigma a pair (deg) | worst of 64 pairs (deg) | worst seed | wall (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 3 | 3.0077 (+0.21 % on the old 3.0015) | (none) | 0.015 | 0.80 | 2.33 | 11 (ph180 - ph90) | 271 |
| ss_cold | 7 | 3.0448 (+1.45 %) | 2.9986 | 0.009 | 0.90 | 2.67 | 11 (ph180 - ph90) | 310 |
| ss_hot | 6 | 3.0419 (+1.35 %) | 2.9985 | 0.006 | 0.89 | 2.58 | 11 (ph180 - ph90) | 301 |
| ff_cold | 1 | 2.9504 (-1.70 %) | 3.0008 | 0.021 | 0.75 | 2.06 | 6 (ph90 - ph0) | 305 |
| ff_hot | 1 | 2.9505 (-1.69 %) | 3.0000 | 0.020 | 0.71 | 1.96 | 6 (ph90 - ph0) | 339 |

Before the rebuild (the same bench at 200 points a period, section below): 3.12, 3.68, 4.05, 2.34
and 2.47 degrees.

Row quadrature (2.5 degrees) is met at tt, ff_cold and ff_hot and missed at ss_cold (2.67) and
ss_hot (2.58), by seed 11 at both. The architecture's budget (sigma 0.7 degree a pair, worst 2.0) is
met nowhere but ff_hot's worst. The fits are not redone: at the fit's vreg the run without mismatch
read +0.2 % (tt), +1.4 % (ss), -1.7 % (ff) against the same runs before the rebuild (the pair's gate
capacitance follows its bias, and the trim of the even taps was set at tt), so the bench corrected
vreg once at every corner but tt; the committed fits are to be redone (`make fits`), and the ring
tables at the other corners (tools/sweep.py). The table at tt is redone (tables/ring_tt.tsv, all
eight buffers on 5 fF and a kit BUFx2): the frequency moved -0.50 to +0.87 % against the table
before (-0.12 to -0.24 % at vreg 0.400 V; the largest moves at vreg 0.33 V and at band 7's vc = VDD
point), and the eight buffers draw 2.99 to 3.93 mW from VDD over the table (1.17 to 1.61 before;
3.63 mW at band 3, vreg 0.400 V); the band plan for N = 12 stays band 3, vc 0.360 V (0.359 before).

**Shares at tt and ss_hot** (one sigma of delvtrand on one device of the 90-degree buffer at a
time, from the bench's nominal state, 2 periods of settling and 4 measured, at 200 points a
period; the change of ph90 - ph0, degree a sigma; scratch script build/phbuf/shares.py):

| device (phbufq) | fins | tt | ss_hot |
|---|---|---|---|
| Nta: tail, rail side | 256 | 0.100 | 0.115 |
| Ntb: tail, pair side | 256 | 0.183 | 0.209 |
| N1: pair, inp | 320 | 0.127 | 0.137 |
| N2: pair, inn | 320 | 0.079 | 0.097 |
| N3a: mirror diode, top | 160 | 0.140 | 0.136 |
| N3b: mirror diode, foot | 160 | 0.071 | 0.073 |
| N4a: mirror output, top | 160 | 0.174 | 0.207 |
| N4b: mirror output, foot | 160 | 0.079 | 0.102 |
| N5: first inverter, pull-down | 80 | 0.166 | 0.243 |
| N6: first inverter, pull-up | 80 | 0.103 | 0.133 |
| N7: output, pull-down | 48 | 0.018 | 0.028 |
| N8: output, pull-up | 48 | 0.048 | 0.071 |
| Nei: enable inverter (two devices) and Noff | 1 | 0.000 | 0.000 |
| the buffer (root sum of squares) | | 0.41 | 0.49 |

The ring's share (the bench with `--cells ring`, 16 seeds): sigma 0.65 degree a pair at tt (worst
1.52, seed 8) and 0.53 at ss_hot (worst 1.26, seed 11), as before the rebuild (0.66 and 0.53): the
ring is unchanged but for its even taps' capacitors. A pair of quadrature outputs takes two buffers:
0.58 degree a pair from the buffers at tt and 0.69 at ss_hot (sqrt 2 times a buffer), which with the
ring's 0.65 and 0.53 gives 0.87 and 0.87 against the 0.80 and 0.89 that the seeds read. At ss_hot
the stages after the pair still carry most of a buffer's variance: the mirror 0.28, the first
inverter 0.28, the tail 0.24, the pair 0.17 degree.

**Power and off state (tt).** The eight buffers at 3.0 GHz (tt, band 3, vreg 0.407 V, no mismatch,
mirquad.mismatch.quadrature over 8 periods after 3 ns, schematic): 3.31 mW from VDD at 3.0038 GHz
(four phbuf and four phbufq; the ring 0.957 mW from vreg), against 1.37 mW for eight phbuf with the
tail's gate at vss at 3.0025 GHz: +1.94 mW, over the architecture's 2.7 mW line for the buffers
(three times, attempt A: 2.70 mW). The bias cell's branch for the line draws 5 + 32.5 uA (26 uW).
With en low and vreg at 0 (an .op of the ring group, en at 0, the bias cell on its own supply;
build/phbuf/offcur.py): the eight buffers draw 1.79 uA at tt, 0.39 at ss_cold, 19.6 at ss_hot, 0.85
at ff_cold and 37.1 uA at ff_hot (leakage; the line ibuf sits at VDD, node o of the 90-degree buffer
at 0.7 mV at tt and 12 mV at ss_hot, ph90 at 0); the bias cell 0.026 uA at tt (0.43 at ff_hot), the
next stages 0.037 uA. The cold corners' .op needs `.options rshunt` (1e12 ohm at ss_cold, 1e10 at
ff_cold, which moves tt's figure by 0.3 %) to converge with every node off. The IP's whole figure
with en low is the top level's.

**What moved.** At tt, band 3, vreg 0.407 V, no mismatch (the same scratch runs), the phases after
ph0 read, before and after: ph45 40.72 and 45.11 degrees, ph135 130.80 and 135.18, ph225 220.80 and
225.18, ph315 310.73 and 315.11 (each +4.38: the quadrature buffers' delay fell against the others',
as R24 foresaw 3 to 5 degrees; the divider and the corrector take them as they are); ph90, ph180 and
ph270 within 0.012 degree of 90, 180, 270. The duty of ph0 and ph90 is 46.4 % (47.1 before), of
ph225, the corrector's input, 46.4 % (47.2). The ring's frequency at that point is 3.0038 GHz
against 3.0025 (+0.04 %), its power 0.957 mW against 0.955. The quad bench now takes 300 points a
period (below, attempt C).

## Attempts on the biased buffers

Each run with the quad bench as above but at 200 points a period (the step that the cells
before had; attempt C's ff_cold failed the bench's settling check there, seed 14 0.175 degree
between its window's halves, a grid artefact of the sharper edges: 0.017 at 300 points and 0.019
at 400, pairs within 0.04 degree, so the bench now takes 300); power at tt from one run without
mismatch at vreg 0.407 V (band 3; eight phbuf with the tail's gate at vss: 1.369 mW at 3.0025
GHz). Wall times with two corners at once beside other jobs.

**Attempt A: the design review's form (R24).** Tails on ibuf (phbuf 2 x 64 fins, 0.26 mA at tt;
the diode 2 x 8 fins at 32.5 uA), phbufq at three times phbuf (tail 2 x 192, pair 240, mirror 2 x
120, inverters 60 + 60 and 36 + 36), the even taps 46.4 fF (18.6 less). tt 2.49 degrees (sigma
0.857, seed 11, ph180 - ph90), ss_hot 2.77 (sigma 0.976, seed 11, ph180 - ph90); 3.0030 GHz at
0.407 V (+0.02 %); eight buffers 2.70 mW (+1.33). Shares at ss_hot (degree a sigma): tail 0.13
and 0.23, pair 0.16 and 0.11, mirror 0.15, 0.08, 0.24, 0.12, first inverter 0.28 and 0.15, output
0.03 and 0.09: 0.56 a buffer; at tt 0.48. The mirrored tail, in weak inversion at the headroom
the pair leaves it, carries a share the gate at vss did not (the note on the phase buffer's tail
bias). Other corners not run: ss_hot failed.

**Attempt B: the tail's area twice and a longer mirror in phbufq.** As A with the tails at 2 x
128 and 2 x 384 fins (diode 2 x 16), and phbufq's mirror a stack of three 120-fin devices a side
(lower gm/I). tt 2.39 (sigma 0.874), ss_hot 2.68 (sigma 1.033, seed 7, ph90 - ph0): sigma rose at
both; the systematic error rose to 0.037 degree at tt (0.011 in A). The three-high mirror holds
d1 0.09 V under t with the whole tail current on one side (tt, DC), so the pair's diode side
nears triode, as the four-high mirror of the earlier attempt 3 below did. Power as A within 3 %
(the tails' DC current +3 %). Not adopted.

**Attempt C: phbufq at four times** (the cells here): as A with phbufq's every signal device at
four times phbuf's fins (tail 2 x 256, pair 320, mirror 2 x 160, inverters 80 + 80 and 48 + 48)
and the even taps 37.1 fF (27.9 less). At 200 points: tt 2.32 (sigma 0.802, seed 11, ph180 -
ph90), ss_hot 2.58 (sigma 0.893, seed 11), ss_cold 2.69 (sigma 0.904, seed 11), ff_hot 1.98
(sigma 0.709, seed 6, ph90 - ph0), ff_cold stopped at seed 14 (above). 3.0038 GHz at 0.407 V
(+0.04 %); eight buffers 3.31 mW (+1.94). Shares above. Adopted: the lowest figures, with the
power over the 2.7 mW line.

**Attempt D (a fourth): the tails' area four times again.** As C with the tails at 2 x 256
(phbuf) and 2 x 1024 (phbufq) fins, the diode 2 x 32: the bench failed at ss_hot and ss_cold
(seed 1 not settled, 0.21 degree between the halves), the ring 3.5 to 3.9 % fast at the fit's vreg
and the systematic error 0.09 to 0.15 degree (the note on the phase buffer's tail bias). Not
adopted.

**What is left.** The worst seed is 11 at tt, ss_hot and ss_cold, on ph180 - ph90: its draw holds
2.2 sigma on the 90-degree buffer's first inverter and 2.4 to 2.5 sigma on two ring devices that
drive tap a2 (below). With the buffers at about 0.41 (tt) to 0.49 degree (ss_hot) each, the ring's
share (0.65 a pair at tt, 0.53 at ss_hot) is now about as large as the buffers' (0.58 and 0.69): the
next step is the ring's share (twice its fins and tap capacitance, about 1.9 mW, below) or phase
averaging at the outputs; a larger buffer buys little (sigma^2 x power: five times in place of four
would take about 6 % off sigma at ss_hot, an estimate, not run).

## Before the rebuild: eight phbuf with the tail's gate at vss

**Seen.** The `quad` bench (schematic, the ring group at an ideal vreg, 3.0 GHz in the band
that the search picks, delvtrand of sigma 30 mV / sqrt(nfin) on every device of the ring and
the eight buffers, seeds 1 to 16), run outside signoff with `--corner C`:

| corner | band | f (GHz) | systematic (deg) | sigma a pair (deg) | worst of 64 pairs (deg) | worst seed |
|---|---|---|---|---|---|---|
| tt | 3 | 3.0015 | 0.0003 | 1.03 | 3.12 | 11 (ph180 - ph90) |
| ss_cold | 7 | 3.0014 | 0.0005 | 1.21 | 3.68 | 11 (ph180 - ph90) |
| ss_hot | 6 | 3.0014 | 0.0002 | 1.42 | 4.05 | 11 (ph180 - ph90) |
| ff_cold | 1 | 3.0016 | 0.0019 | 0.89 | 2.34 | 11 (ph180 - ph90) |
| ff_hot | 1 | 3.0013 | 0.0005 | 0.95 | 2.47 | 11 (ph180 - ph90) |

Row quadrature (2.5 degrees) fails at tt, ss_cold and ss_hot; no corner meets the
architecture's budget (sigma 0.7 degree a pair, worst 2.0). The systematic error (R3) is met
with room everywhere. The four seeds at tt recorded for R13 (0.64 degree rms, worst 1.25) are
seeds 1 to 4 of this same draw, and read the same here; seeds 5 to 16 spread wider.

**Cause.** The same bench with the draw on one cell alone (`--cells ring`, `--cells phbuf`):

| corner | ring alone: sigma / worst | buffers alone: sigma / worst | both |
|---|---|---|---|
| tt | 0.66 / 1.60 | 0.96 / 2.07 | 1.03 / 3.12 |
| ss_hot | 0.53 / 1.25 | 1.35 / 3.15 | 1.42 / 4.05 |

The buffers lead: about two thirds of the variance at tt and seven eighths at ss_hot, 0.68
degree a buffer at tt (0.96 / sqrt 2) against the 0.56 of the scratch run in the note on the
buffer's inverter threshold. Their share grows at ss_hot most likely because the tail's gate
is tied to vss (not run apart): its current, and the slew of node o that turns the first
inverter's threshold spread into delay, follow the corner (the buffers draw 0.79 to 1.13 mW at
ss_hot against 1.17 to 1.61 at tt). ss_cold and the ff corners were not split. Seed 11, the
worst at every corner, holds -14.8 mV (2.2 sigma) on the 90-degree buffer's first-inverter
NMOS and 2.4 to 2.5 sigma on two devices that drive tap a2, that buffer's input. The ring
alone is near the whole budget at tt (0.66 against 0.7).

**What would fix it (not built then).** The worst of 64 pairs ran 2.6 to 3.1 times
sigma, so the row needs sigma at most about 0.8 degree a pair at every corner, and the budget
asks 0.7. With the ring as it is (0.66 at tt, 0.53 at ss_hot), the buffers' share must come to
about 0.45 a pair at tt and 0.6 at ss_hot for the row (a fifth of their variance at both),
and to 0.45 at ss_hot for the budget (a ninth), where the ring too must come down at tt:
- the buffers' current and area five to nine times (sigma^2 x power is near constant for this
  topology: the note on the buffer's inverter threshold), or the same in the four quadrature
  buffers alone (ph0, ph90, ph180, ph270), their input pair kept as in the other four so the
  taps stay alike;
- a tail biased from the bias block instead of a gate at vss, so that ss_hot keeps tt's slew on
  node o (it would take ss_hot's buffer share from 1.35 towards tt's 0.96 at no cost in area);
- or phase averaging at the outputs (each quadrature output from two or more buffers tied
  together, or interpolated from its neighbours), which divides the buffers' independent errors
  by about the square root of the number averaged;
- and the ring to about 0.47 degree a pair at tt (twice its fins and tap capacitance, 1.9 mW at
  3.0 GHz; the 1 / sqrt(power) law of the note on the ring's mismatch share).
At 3.75 mW for the locked loop at tt, the 16 mW power row leaves room for these; the 4 mW
design target does not.

**Numbers of the run.** Each seed starts from the run without mismatch at a rising crossing of
ph0, settles 2 periods and is measured over 4 at 200 points a period; seed 11 at every corner
and seed 2 at tt, run again from all nodes at 0, agree with the runs from the state within
0.004 (tt; seed 2 0.001), 0.012 (ss_cold), 0.003 (ss_hot), 0.027 (ff_cold) and 0.003 degree
(ff_hot). The seeds' own frequencies at the fixed vreg spread 2.98 to 3.06 GHz; a pair's
deviation moves by about that fraction of itself. The bench took 343 to 412 s a corner (two
corners at once, beside other jobs), within its 8 core-minutes.

## Attempts

Three changes of the buffer, each run with the quad bench (16 seeds, as above) at ss_hot and then
tt, on a copy of the project whose cells/phbuf.sp held the change; the cells then were unchanged.
Beside each: the frequency of the run without mismatch at the committed fit's vreg, before the
bench's correction (tt 3.0015 GHz and ss_hot 3.0014 with the cell as it is); the eight buffers'
power from VDD in one run without mismatch at tt at that vreg (1.369 mW as it is, at 3.0017
GHz; the attempts ran there at 2.985 to 2.994 GHz); and, for the cell as it is and attempts 2
and 3, +1 sigma of delvtrand on one device of the 90-degree buffer at a time at ss_hot (from
the nominal state, as the seed runs), the change of ph90 - ph0. ss_cold, ff_cold and
ff_hot were not run: no attempt met the row at ss_hot. Wall times are with two corners at once,
beside other jobs.

**The cell as it is, ss_hot, by device** (the same one-sigma runs, degree a sigma): tail 0.11
and 0.20; pair 0.25 and 0.23; mirror diode 0.27 and 0.15, mirror output 0.39 and 0.19; first
inverter pull-down 0.48, pull-up 0.28; output pull-up 0.25, pull-down 0.04; 0.91 degree a buffer
in all (the seeds gave 1.35 / sqrt 2 = 0.95). The mirror (0.54) leads with the first inverter
(0.56), not the inverter alone: a stage's drive counts as well as its threshold, because the
bench reads the rising output edge, which N5 (o2 falling) and N8 (out rising) make.

**Attempt 1: the tail 2.5 times, all eight buffers.** Nta and Ntb 40 fins (16): node o to slew
faster, so that the first inverter's threshold spread moves the edge less; the pair kept. The
tail is in triode with its gate at 0 and the pair's Vsg sets node t, so the current rose by less:
the buffers draw 1.76 times their power.

| corner | f at the fit's vreg (GHz) | sys_err (deg) | sigma (deg) | err (deg) | worst seed | wall (s) |
|---|---|---|---|---|---|---|
| ss_hot | 2.9906 (-0.36 %) | 0.0001 | 1.06 | 3.01 | 11 (ph180 - ph90) | 343 |
| tt | 2.9844 (-0.57 %) | 0.0000 | 0.84 | 2.37 | 11 (ph180 - ph90) | 395 |

Eight buffers 2.41 mW at tt (+1.05 mW; the locked loop 4.8 mW).

**Attempt 2: the current where the row is measured.** A second cell, phbufq, for ph0, ph90, ph180
and ph270 (the group and the draw place it there; the other four keep phbuf): the pair kept (80
fins, so the taps keep their devices), the tail 64 fins a device (4 x 16, the same density), the
mirror stacks 2 x 80 fins (2 x 40) so d1 keeps the pair's drain headroom at the higher current.

| corner | f at the fit's vreg (GHz) | sys_err (deg) | sigma (deg) | err (deg) | worst seed | wall (s) |
|---|---|---|---|---|---|---|
| ss_hot | 2.9960 (-0.18 %) | 0.0007 | 1.01 | 2.95 | 11 (ph180 - ph90) | 328 |
| tt | 2.9934 (-0.27 %) | 0.0022 | 0.84 | 2.38 | 11 (ph180 - ph90) | 420 |

Eight buffers 2.45 mW at tt (+1.08 mW; the loop 4.8 mW). By device at ss_hot: tail 0.02 and
0.03; pair 0.23 and 0.26; mirror 0.16, 0.08, 0.22, 0.10; first inverter 0.26 and 0.13; output
pull-up 0.21, pull-down 0.02; 0.59 degree a buffer. The current took the tail's share and about
half the inverter's and the mirror's; the pair's 0.35 is the floor of this topology with the
pair kept, and the ring's 0.53 a pair at ss_hot (above) comes on top.

**Attempt 3: phbufq sized after those sensitivities.** As attempt 2 with the mirror a stack of
four 40-fin devices a side (the same gate area at twice the length, for a lower gm/I), the first
inverter's pull-down 40 fins (20) and the output pull-up 24 (12): the two devices that make the
rising output edge.

| corner | f at the fit's vreg (GHz) | sys_err (deg) | sigma (deg) | err (deg) | worst seed | wall (s) |
|---|---|---|---|---|---|---|
| ss_hot | 2.9946 (-0.23 %) | 0.0012 | 0.95 | 2.59 | 15 (ph0 + 360 - ph270) | 400 |
| tt | 2.9890 (-0.42 %) | 0.0002 | 0.83 | 1.73 | 5 (ph270 - ph180) | 313 |

Eight buffers 2.06 mW at tt (+0.69 mW; the loop 4.4 mW). By device at ss_hot: pair 0.03 and
0.47; mirror 0.16 on its top output device, 0.08 the rest; first inverter 0.22 and 0.09; output
pull-up 0.10; tail 0.05; 0.57 degree a buffer. The stack of four failed as a mirror: at ss_hot
it holds d1 at 0.38 to 0.51 V against t at 0.50 to 0.59 V, N1 sits in triode and the diode side
no longer follows it, so the buffer senses inn alone against the mirror's sink (N2 twice its
differential share). Seed 11 came down to 1.68 at ss_hot; seed 15, which draws on the new
devices (N3c to N4d), went up to 2.59.

**What the attempts moved.** The pair's fins are kept, but its gate capacitance follows its
bias: the frequency at a fixed vreg fell 0.18 to 0.57 %, so the committed fits and the ring rows
would be redone for any of them (the bench's one correction of vreg absorbed it here). In
attempts 2 and 3 the quadrature buffers differ from the other four: at ss_hot without mismatch
ph45 sits 50.0 degrees (attempt 2) and 68.9 (attempt 3) after ph0, against 38.1 with eight
phbuf, so the divider's and the write clock's phases move against the strobes. Attempt 3's
skewed inverters move the quadrature outputs' duty to 58 % at tt and 62 % at ss_hot (47 and 45
% as it is). Attempt 1 keeps the eight buffers alike (duty 49.6 % at tt, 47.1 as it is).

**Best and what it shows.** Attempt 3 gives the lowest figures (tt 1.73, ss_hot 2.59 against
the row's 2.5) at the least power, but its mirror does not work as one at ss_hot and its duty
and 45-degree phases move: not fit for use as it stands. No attempt meets the row at ss_hot,
none the budget (sigma 0.7) anywhere. With the pair kept, an estimate from the sensitivities
above (not run): attempt 2's mirror with attempt 3's N5 and N8 gives about 0.53 degree a buffer
at ss_hot, 0.75 a pair, about 0.92 with the ring, a worst of about 2.4 to 2.9 (2.6 to 3.1
times sigma, as above); with the mirror's share cut to about 0.15 as well, a buffer near 0.46
gives 0.84 a pair with the ring and a worst of 2.2 to 2.6, so the row is marginal with the
pair kept; the budget needs the pair itself (more fins, so a new tap load and a new ring
fit) or the ring's share down (the list above).
