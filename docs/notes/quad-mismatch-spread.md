# Quadrature: the 16-seed spread is over the row at tt and ss, led by the phase buffers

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

**What would fix it (not built; cells unchanged).** The worst of 64 pairs ran 2.6 to 3.1 times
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
tt, on a copy of the project whose cells/phbuf.sp held the change; the cells here are unchanged.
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
fit) or the ring's share down (the list above). The diff of attempt 3, as run (the cell, then
the lines that place it):

```
--- a/cells/phbuf.sp
+++ b/cells/phbuf.sp
@@ -66,3 +66,47 @@
 Cw_o o vss {cw*cscale}
 Cw_o2 o2 vss {cw*cscale}
 .ends phbuf
+
+* phbufq: the quadrature phase buffer (ph0, ph90, ph180, ph270): phbuf with its input pair kept
+* (80 fins a side, so the taps a0, a2, a0b and a2b keep the ring's tap load) and the stages after
+* the pair sized for matching. Per-device sensitivities of the 90-degree buffer at ss_hot (one
+* sigma on one device at a time, 3.0 GHz) with a four-fold tail, a 2 x 80-fin mirror and phbuf's
+* inverters gave 0.59 degree a buffer: the pair 0.35, the mirror 0.30 (its top devices most), the
+* first inverter's pull-down 0.26 and pull-up 0.13, the output pull-up 0.21, the tail 0.03. Here:
+* - tail 64 fins a device (4 x 16, the same density): node o slews about 2.6 times faster (the
+*   current is held below four-fold by the pair's headroom);
+* - mirror a stack of four 40-fin devices a side: the gate area of the 2 x 80 stack, at twice the
+*   channel length, so its gm/I and its share at the input fall;
+* - first inverter 40-fin pull-down (it pulls o2 down for the rising output edge that the quad
+*   bench reads, so both its threshold and its drive count) and 20-fin pull-up;
+* - output inverter 24-fin pull-up (the rising edge into the fixed load) and 12-fin pull-down.
+* Ports as phbuf.
+.subckt phbufq inp inn out vdd vss
+Nta t1 vss vdd vdd pmos_slvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=3.524e-06 pdej=3.524e-06 $ tail, rail side of a stack of two, gate at 0: 4 x phbuf's 16 fins
+Ntb t vss t1 vdd pmos_slvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=3.524e-06 pdej=3.524e-06 $ tail, pair side of the stack
+N1  d1 inp t vdd pmos_slvt l=20n nfin=80 asej=7.344e-14 adej=7.344e-14 psej=4.388e-06 pdej=4.388e-06 $ input pair, as phbuf's (the ring's tap load kept)
+N2  o inn t vdd pmos_slvt l=20n nfin=80 asej=7.344e-14 adej=7.344e-14 psej=4.388e-06 pdej=4.388e-06 $ input pair, matched to N1
+N3a d1 d1 d3 vss nmos_slvt l=20n nfin=40 asej=3.672e-14 adej=3.672e-14 psej=2.228e-06 pdej=2.228e-06 $ mirror diode, top of a stack of four: four times phbuf's channel length lowers gm/I
+N3b d3 d1 d5 vss nmos_slvt l=20n nfin=40 asej=3.672e-14 adej=3.672e-14 psej=2.228e-06 pdej=2.228e-06 $ mirror diode, second of the stack
+N3c d5 d1 d7 vss nmos_slvt l=20n nfin=40 asej=3.672e-14 adej=3.672e-14 psej=2.228e-06 pdej=2.228e-06 $ mirror diode, third of the stack
+N3d d7 d1 vss vss nmos_slvt l=20n nfin=40 asej=3.672e-14 adej=3.672e-14 psej=2.228e-06 pdej=2.228e-06 $ mirror diode, foot of the stack
+N4a o d1 d4 vss nmos_slvt l=20n nfin=40 asej=3.672e-14 adej=3.672e-14 psej=2.228e-06 pdej=2.228e-06 $ mirror output, as the diode
+N4b d4 d1 d6 vss nmos_slvt l=20n nfin=40 asej=3.672e-14 adej=3.672e-14 psej=2.228e-06 pdej=2.228e-06 $ mirror output, second of the stack
+N4c d6 d1 d8 vss nmos_slvt l=20n nfin=40 asej=3.672e-14 adej=3.672e-14 psej=2.228e-06 pdej=2.228e-06 $ mirror output, third of the stack
+N4d d8 d1 vss vss nmos_slvt l=20n nfin=40 asej=3.672e-14 adej=3.672e-14 psej=2.228e-06 pdej=2.228e-06 $ mirror output, foot of the stack
+N5  o2 o vss vss nmos_slvt l=20n nfin=40 asej=3.672e-14 adej=3.672e-14 psej=2.228e-06 pdej=2.228e-06 $ first inverter pull-down: 40 fins (it sets the fall of o2, so the rising output edge)
+N6  o2 o vdd vdd pmos_slvt l=20n nfin=20 asej=1.836e-14 adej=1.836e-14 psej=1.148e-06 pdej=1.148e-06 $ first inverter pull-up, as phbuf's
+N7  out o2 vss vss nmos_slvt l=20n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=7.16e-07 pdej=7.16e-07 $ output pull-down, as phbuf's
+N8  out o2 vdd vdd pmos_slvt l=20n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=1.364e-06 pdej=1.364e-06 $ output pull-up: 24 fins drive the rising edge into the fixed load
+Cw_t t vss {cw*cscale}
+Cw_t1 t1 vss {cw*cscale}
+Cw_d1 d1 vss {cw*cscale}
+Cw_d3 d3 vss {cw*cscale}
+Cw_d4 d4 vss {cw*cscale}
+Cw_d5 d5 vss {cw*cscale}
+Cw_d6 d6 vss {cw*cscale}
+Cw_d7 d7 vss {cw*cscale}
+Cw_d8 d8 vss {cw*cscale}
+Cw_o o vss {cw*cscale}
+Cw_o2 o2 vss {cw*cscale}
+.ends phbufq
```

```
--- a/mirquad/ringnoise.py
+++ b/mirquad/ringnoise.py
@@ -107,7 +107,8 @@
             ("Xb180", "a0b", "a0", "ph180"), ("Xb225", "a1b", "a1", "ph225"),
             ("Xb270", "a2b", "a2", "ph270"), ("Xb315", "a3b", "a3", "ph315")]
     for name, p, n, o in bufs:
-        out.append(f"{name} {p} {n} {o} vddb 0 {phbuf.get(name, 'phbuf')}")
+        dflt = 'phbufq' if o in ('ph0', 'ph90', 'ph180', 'ph270') else 'phbuf'
+        out.append(f"{name} {p} {n} {o} vddb 0 {phbuf.get(name, dflt)}")
     quad = ["ph0", "ph90", "ph180", "ph270"]
     rest = ["ph45", "ph135", "ph225", "ph315"]
     for p in quad + (rest if loads == "buf" else []):
--- a/mirquad/quad.py
+++ b/mirquad/quad.py
@@ -223,7 +223,7 @@
     if seed is not None:
         inst = {"Xring": "ring"} if "ring" in cells else {}
         if "phbuf" in cells:
-            inst.update({b: "phbuf" for b in BUFS})
+            inst.update({b: ("phbufq" if b in ("Xb000", "Xb090", "Xb180", "Xb270") else "phbuf") for b in BUFS})
         try:
             extra, names, _ = mismatch.copies(seed, inst, text)
         except mismatch.MismatchError as e:
--- a/mirquad/mismatch.py
+++ b/mirquad/mismatch.py
@@ -198,12 +198,12 @@
     if seed is not None:
         inst = {"Xring": "ring"} if "ring" in cells else {}
         if "phbuf" in cells:
-            inst.update({b: "phbuf" for b in bufs})
+            inst.update({b: ("phbufq" if b in ("Xb000", "Xb090", "Xb180", "Xb270") else "phbuf") for b in bufs})
         extra, names, _ = copies(seed, inst, text)
         ringname = names.pop("Xring", "ring")
         bufmap = names
     for inst, offs in (offsets or {}).items():
-        cell = "ring" if inst == "Xring" else "phbuf"
+        cell = "ring" if inst == "Xring" else ("phbufq" if inst in ("Xb000", "Xb090", "Xb180", "Xb270") else "phbuf")
         if inst != "Xring" and inst not in bufs:
             raise MismatchError(f"unknown instance {inst}")
         new = f"{cell}_off_{inst.lower()}"
```
