# dcd: wrong decision at 2.1 mV without mismatch, and an offset ahead of the chop

**Failure.** At tt, with the detector on an ideal 50 % 3 GHz clock through a kit BUFx4 and its
averagers started at va - vb = +2.1 mV (0.15 % duty), dout read 0; started at -2.1 mV it read 1.
Started at +20 mV it read 1, as it should. Separately, with exactly 50 % in, va - vb drifted to
about +2.3 mV after 40 ns, read as +0.2 to +0.3 % duty ahead of the chop.

**Cause 1: hysteresis of the comparator (after the chop).** The NAND SR latch hung directly on
the StrongARM's outputs. The NAND input whose partner input is high (the state the latch holds)
has its pull-down stack conducting to vss and loads its output with more gate capacitance than
the other side, so the comparator's two outputs saw unequal loads that followed the held
decision. With va - vb swept at the comparator (averagers started at VDD/2 +- dv/2, one clock
edge, chop 0), the threshold lay between +2 and +4 mV with the latch holding 0 and between -4 and
-2 mV holding 1; from the operating point's latch state it lay between 0 and +5 mV in both chop
states. A run that starts from the operating point starts the latch
in either state, which is why +2.1 mV read 0 and -2.1 mV read 1. The two-pass chop does not cancel
it: its sign follows the previous decision, not the chop.

**Cause 2: the complement's balance (ahead of the chop).** Part of the +0.2 to +0.3 % was the
method: averagers started away from their settled value carry a charging current through the
chopper's switch (about 10 kOhm against 300 kOhm), which shifts the means at their inputs; with
the averagers started at the rails this alone read about 15 mV. With them started near VDD/2 and
the means of the averagers' inputs taken over whole periods of the real ck_wr (the corrector's
chain at code 64 ahead of the detector), the thresholds on ck_wr's mean were, with the complement
inverter at P/N 3/2: +0.145 / +0.123 % (chop 0 / 1) at tt, +0.141 / +0.125 % at ff_cold,
+0.177 / +0.144 % at ss_hot. Both chop states move alike, so it lies ahead of the chopper: the
complement's mean is not VDD - mean(ck) (the inverter's switching point against ck_wr's edges,
and the switches passing ck's fast edges and ckb's slower ones differently). By the inverter's
size at tt (mean of the two chop states): N/P 2/3 +0.134 %, 2/4 +0.384 %, 3/4 +0.001 %,
4/6 +0.073 %, 4/8 +0.265 %, 6/8 -0.019 %.

**Fix.**
- An inverter on each StrongARM output, then a NOR SR latch: each output sees one inverter gate
  whatever the latch holds. With the latch holding 0 or 1, +-0.5 mV decides right (tt);
  by bisection (0.25 mV steps) within +-0.13 mV in both chop states at all five corners.
- The complement inverter at N/P 6/8 (3/4 is as balanced, but the inverter's mismatch is ahead
  of the chop too: with only its two devices drawn, the thresholds' common part has a sigma of
  about 0.09 % at 3/4 and 0.06 % at 6/8, 8 seeds at tt). Without mismatch, at the five corners:
  the table below.
- A preamplifier ahead of the StrongARM (192-fin pair, gain about 10) for the random offset
  (R18); it also keeps the StrongARM's kickback off the averagers. The comparator's offset on
  va - vb, seeded: sigma 3.40 mV at tt (64 seeds), 3.84 mV at ss_hot and 3.13 mV at ff_cold
  (32 seeds each), `python -m mirquad.dcd offset CORNER --seeds 0 N`.

**Thresholds without mismatch** on ck_wr's mean, less 0.5 (`python -m mirquad.dcd thresholds
CORNER`; the corrector at code 64 ahead of the detector; schematic):

| corner | chop 0 | chop 1 | ahead of the chop (mean) |
|---|---|---|---|
| tt | -0.012 % | -0.024 % | -0.018 % |
| ff_cold | +0.008 % | -0.004 % | +0.002 % |
| ss_hot | -0.021 % | -0.040 % | -0.030 % |
| ss_cold | -0.036 % | -0.051 % | -0.044 % |
| ff_hot | +0.041 % | +0.025 % | +0.033 % |

The comparator's own threshold on va - vb, swept in both chop states, lies within +-0.13 mV (the
search's 0.25 mV step) at every corner: after the fix nothing systematic is left after the chop
beyond the averager inputs' small difference (half the chop 0 - chop 1 spread, <= 0.01 %).

**What remains.** Ahead of the chop and not cancelled by the two passes: the part in the table
(<= 0.044 %) and, with mismatch, the complement inverter's and the switches' draws: 16 seeds at
tt give a common part of sigma 0.058 % (mean -0.046 %, worst 0.153 %), against 0.199 % sigma for
the part after the chop that the two passes cancel (`python -m mirquad.dcd common tt --seeds 0
16`); with only the switches drawn the common part moves by about 0.01 %.

**Check of the short runs.** Two scratch runs of the whole chain over one trim step (384 ns, 24
comparator clocks at 62.5 MHz, tt, chop 0, averagers started near their settled values), with
ck_wr's mean 0.105 % above and 0.050 % below the threshold, read 1 and 0 at each of the last ten
clocks; va - vb at the last clock lay within 0.26 mV (0.02 %) of the short runs' prediction,
whose own step is 0.25 mV. Kickback and leakage through the averagers' 600 kOhm over many clocks
are that small.
