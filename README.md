# mirquad

Mirquad is clock IP for the PHY of an LPDDR5-class DRAM controller: a supply-regulated ring PLL
that makes a 3.0 GHz write clock (`ck_wr`) and four quadrature strobe phases (`ph0`, `ph90`,
`ph180`, `ph270`) from a 250 MHz reference, over 2.0 to 3.25 GHz (N = 8 to 13). Its loop filter
is switched for automatic frequency calibration: a complementary bootstrapped transmission gate
is both the third-pole resistor and the loop switch, and an open-loop binary band search picks
one of eight ring bands while a hold switch keeps Vctrl at VDD/2. A duty-cycle corrector with a
clocked detector trims `ck_wr`. It is a pre-layout design on the ASAP7 predictive FinFET models,
0.7 V +-5 %, 0 to 105 C, five corners; every circuit is a hand-written transistor netlist in
`cells/`.

```
 refclk 250 MHz -+---------------------------------------------> controller (rtl/, SystemVerilog)
                 |                                  band[2:0] icp[3:0] nsel[2:0] hold hsel[1:0] close
                 v                                  cp_en ring_rst trim[6:0] dcd_clk dcd_chop ^ div_clk dcd_out
 +-----+ up,dn +----+ vf +--------------+ vc +-----+ vreg +---------------+ 8 taps +---------+
 | PFD +------>| CP +--->| CBTG (R3,SW1)+--->| LDO +----->| ring, 4 stages+------->| phbuf x8+-> ph0 ph90 ph180 ph270
 +--^--+       +----+    | + refresh clk|    +-----+      | latches, 3-bit|        +-+------+-+
    |         R2 C2 C1 --+              +-- C3            +---------------+       45 |  225 |
    |         vhold (SW2) ties vf and vc to a resistive VDD/2 during the search      v      v
    |                                                                       +-----+  +-----+ +------+
    +---------------- div_clk <---- TSPC 2/3 x 3, N = 8..13 <---------------+ div |  | DCC +>|outbuf+-> ck_wr
                                                                            +-----+  +-----+ +--+---+
                                                                      dcd (clocked, chopped) <--+
```

## Results

The datasheet, [docs/datasheet.md](docs/datasheet.md) (pins, registers, start-up, integration, every row by corner with its margin, jitter by source), is generated from a signoff run by `make datasheet`.

Figures of the schematic (pre-layout, ASAP7 models, wire loads estimated) from the project's own
benches in the signoff run of CI (`.ci/run`) on a clean clone of commit 9e604de, the last before this table's, which changed only documents and the pending list's text (2026-12-22, SIGNOFF OPEN, 50.7 minutes wall on 8 cores, 315.4 core-minutes of user time in signoff run; an earlier CI run of cbe5365 gave every figure the same), each naming its bench; "model" marks
a figure of the edge model fitted to the schematic's block benches at that corner. Jitter and
phase noise are estimates from simulated sensitivities (the ring's impulse response to charge
kicks, `.noise` of the regulator and the pump) and device noise, not a transient measurement.
Corners: tt (25 C, 0.70 V), ss_cold, ss_hot, ff_cold, ff_hot.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | bench, source |
|---|---|---|---|---|---|---|---|
| range_low: band 0 at vc 0.20 V | <= 2.0 GHz | 1.00 | 0.66 | 0.82 | 1.33 | 1.52 | `ring`, schematic |
| range_high: band 7 at vc 0.50 V | >= 3.25 GHz | 5.48 | 4.28 | 4.06 | 7.01 | 6.59 | `ring`, schematic |
| band_overlap | >= 15 % | 57.8 | 61.2 | 52.1 | 57.2 | 50.4 | `ring`, schematic |
| tuning_monotonic, ring_starts (R7) | 1 | 1 | 1 | 1 | 1 | 1 | `ring`, schematic |
| reach_tap_low / reach_tap_high (project) | <= 1.93 / >= 3.36 GHz | 1.08 | 0.70 | 0.87 | 1.48 | 1.66 | `ring` |
| | | 5.25 | 3.91 | 3.78 | 7.00 | 6.59 | (upper tap) |
| search_reach margin (R6, project) | >= 20 mV | 108 | 120 | 115 | 97 | 89 | `ring`, schematic |
| Kvco from vc at 3.0 GHz, band the ring bench's search picks | (4 to 9 GHz/V planned) | 6.53 | 7.62 | 6.15 | 5.90 | 4.61 | `ring`, schematic |
| band picked for N = 12: the ring bench's search on its curves at VDD/2 | | 3 | 7 | 7 | 1 | 1 | `ring`, schematic |
| ... and the fit's search on its run at the hold (the loop's band) | | 3 | 7 | 6 | 1 | 1 | `model`, schematic |
| bandwidth_low / bandwidth_high: -3 dB, least / most of the four R/C extremes | >= 3 / <= 15 MHz | 8.50 | 8.74 | 8.70 | 11.09 | 8.73 | `model`, model |
| | | 8.54 | 8.79 | 8.77 | 11.36 | 8.77 | |
| crossover (nominal R, C) | (5.5 MHz planned) | 5.08 | 5.03 | 4.95 | 6.63 | 5.33 | `model`, model |
| phase_margin, least of the four R/C extremes | >= 45 deg | 59.2 | 58.5 | 57.9 | 55.9 | 59.0 | `model`, model |
| jitter, 10 kHz to 100 MHz (row at ss only) | <= 5 ps | 2.01 | 2.63 | 2.60 | 1.44 | 1.59 | `model`, model, estimated |
| ... of it: ring | (2 ps budget) | 0.87 | 0.87 | 0.97 | 0.73 | 0.92 | |
| ... regulator | (1.5 ps) | 1.05 | 1.50 | 1.47 | 0.62 | 0.73 | |
| ... R2 / R3 | (2 ps) | 1.07 | 1.42 | 1.24 | 0.70 | 0.71 | |
| | | 0.70 | 0.93 | 0.87 | 0.45 | 0.50 | |
| ... pump / divider | (1 ps) | 0.73 | 1.02 | 1.15 | 0.66 | 0.63 | |
| | | 0.15 | 0.19 | 0.25 | 0.11 | 0.13 | |
| cold_start_lock (stretch): power-up, search, acquisition | <= 1.5 us | 1.48 | 1.93 | 1.82 | 1.30 | 1.28 | `model`, model |
| fits_current (project): fit parameters moved from fits/ | 0 | 0 | 0 | 0 | 0 | 0 | `model` |
| gate_flatness: Ron's worst instant over 0.15 to 0.55 V | <= 5 % | 1.81 | 1.56 | 1.67 | 2.86 | 2.35 | `cbtg`, schematic |
| third_pole_low / third_pole_high | >= 100 / <= 250 MHz | 164 | 128 | 111 | 223 | 196 | `cbtg`, schematic |
| | | 167 | 130 | 113 | 229 | 201 | |
| gate_stress (project, R14): worst g/d/s pair, from 40 ns | <= 1.1 VDD | 1.040 | 1.049 | 1.028 | 1.045 | 1.035 | `cbtg`, schematic |
| gate_junctions (project, R14): most forward bias, from 40 ns | <= 50 mV | 33 | 29 | 31 | 35 | 38 | `cbtg`, schematic |
| (not a row) power-up, first 40 ns: worst pair / forward bias | (1.1 VDD / 0) | 1.28 | 1.28 | 1.28 | 1.27 | 1.26 | `cbtg`: `cbtg-power-up` |
| | | 391 | 406 | 394 | 408 | 388 | |
| (not a row) NMOS gate to body (vss) | | 1.94 | 1.95 | 1.95 | 1.93 | 1.93 | `cbtg`: `cbtg-body-voltage` |
| vf / vc from the hold voltage at the first count (R11), mV | (2 mV planned) | -24.4 | -30.3 | -34.8 | -15.3 | -16.9 | `cbtg`, schematic |
| | | 0.2 | -0.4 | -1.8 | 1.3 | 0.9 | |
| lock_tt, lock_corners: `locked` (the whole loop at tt and the two-run form; the two-run form elsewhere) | 1 | 1 | 1 | 1 | 1 | 1 | `loop`, schematic |
| settle_locks (project): settling run (pllcore on transistors, fitted ring and divider) | 1 | 1 | 1 | 1 | 1 | 1 | `loop`, schematic |
| its start's frequency error, ppm | (-600 planned; >= 300 by size) | -612 | -592 | -605 | -527 | -589 | |
| cycles_count / cycles_sign (project): ten cycles on transistors started in lock | 1 | 1 | 1 | 1 | 1 | 1 | `loop`, schematic |
| | | 1 | 1 | 1 | 1 | 1 | |
| cycles_start (project): the ten-cycle run's start, ppm | <= 300 | 102 | 25 | 70 | 5 | 30 | `loop`, schematic |
| top_offset (project): top-level ring against the fitted ring, read at that start, ppm | <= 5000 | 2141 | 2158 | 2073 | 102 | 1976 | `loop`, schematic |
| (not a row) charge around the enable beyond the fitted one, settling run / ten-cycle run, fC | | -0.17 | -0.16 | -0.18 | -0.23 | -0.24 | `loop`, schematic |
| | | -0.19 | -0.18 | -0.16 | -0.26 | -0.21 | |
| (not a row) settling run's agreement with the model, % of the step | | 1.9 | 3.1 | 3.3 | 1.4 | 3.0 | `loop` |
| the whole loop at tt: its start, ppm / settling time, ns | (-600 planned) | -662 | - | - | - | - | `loop`, schematic |
| | | 85 | - | - | - | - | |
| model_agreement: largest model-transistor gap, % of the phase step | <= 20 % | 2.0 | 3.1 | 3.3 | 1.4 | 3.0 | `loop` (whole loop at tt, settling run elsewhere) |
| reference_spur: largest 250 MHz sideband of ck_wr | <= -32 dBc | -70.9 | -49.6 | -54.6 | -48.3 | -51.7 | `loop` (whole loop at tt, ten-cycle run elsewhere: reads high) |
| power (tt only): the locked loop, every block with its loads | <= 16 mW | 3.76 | - | - | - | - | `loop`, schematic |
| quadrature: worst adjacent pair over 16 seeds, 3.0 GHz, untrimmed | <= 2.5 deg | 3.12 | 3.68 | 4.05 | 2.34 | 2.47 | `quad`, schematic (pending) |
| ... with no mismatch (R3) | (0.3 deg) | 0.0003 | 0.0005 | 0.0002 | 0.0019 | 0.0005 | `quad`, schematic |
| ... sigma an adjacent pair | (0.7 deg) | 1.03 | 1.21 | 1.42 | 0.89 | 0.95 | `quad`, schematic |
| range_low_wires2x / range_high_wires2x: wire loads doubled | <= 2.0 / >= 3.25 GHz | 0.99 | 0.66 | 0.82 | 1.32 | 1.51 | `wires`, schematic |
| | | 5.45 | 4.25 | 4.04 | 7.00 | 6.59 | |
| third_pole_low_wires2x / third_pole_high_wires2x | >= 100 / <= 250 MHz | 165 | 128 | 111 | 224 | 196 | `wires`, schematic |
| | | 167 | 130 | 113 | 228 | 200 | |
| quadrature_wires2x (stretch) | <= 2.5 deg | 3.10 | 3.68 | 4.03 | 2.35 | 2.47 | `wires`, schematic |
| divider_range (project, R9): the chain with the 45-degree buffer divides right, N = 8 and 13 | 1 | 1 | 0 | 1 | 1 | 1 | `divider`, schematic (ss_cold pending) |
| ... at the ring's lowest (band 0, vc = 0) / 1.1 times its highest (band 7, vc = VDD), GHz | | 0.33 | 0.16 | 0.41 | 0.38 | 0.71 | |
| | | 7.22 | 5.73 | 5.06 | 9.40 | 8.37 | |
| duty_cycle: worst \|duty - 50 %\| of ck_wr after the trim, inputs 44/50/56 % at the corrector, seeds 1 to 8, 3.0 GHz | <= 1 % | 0.23 | 0.42 | 0.37 | 0.25 | 0.18 | `dcc`, schematic |
| logic_bench / logic_cases / logic_reset: the controller around the model (no corner) | 0 / >= 6 / 0 | 0 / 46 / 0 | | | | | `logic`, RTL in Icarus and the model |
| flow_violations: routing DRC, antenna, unrouted nets of the controller (no corner) | 0 | 0 | | | | | `flow`, routed layout |
| slack_setup_slow / slack_hold_slow (SS 0.63 V 100 C, 5 % derate), ns | >= 0 | 0.225 / 0.050 | | | | | `flow`, routed layout |
| slack_setup_fast / slack_hold_fast (FF 0.77 V 25 C, 5 % derate), ns | >= 0 | 0.497 / 0.022 | | | | | `flow`, routed layout |

Wall time of each bench by corner, from the same CI run (minutes; the plan's share in core-minutes
beside it; the `cbtg` and `loop` benches run two ngspice threads at times, the `model` bench up
to three; CI ran all of them through signoff's pool of eight at once, in the order of the rows
that first name them, so a bench's time holds the load of the others beside it: the note on CI
time; the `divider` bench has no share in the plan, listed `divider-share`):

| bench | share | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| `ring` | 10 | 10.1 | 8.3 | 6.8 | 7.6 | 6.9 |
| `model` | 8 | 2.8 | 2.9 | 2.4 | 2.6 | 2.0 |
| `cbtg` | 4 | 3.8 | 4.1 | 3.7 | 3.7 | 3.2 |
| `loop` | 45 at tt, 10 elsewhere | 33.7 (whole loop) | 15.0 | 13.6 | 35.2 | 15.3 |
| `quad` | 8 | 2.8 | 2.8 | 3.0 | 3.7 | 3.9 |
| `wires` | 10 | 7.1 | 6.7 | 6.1 | 7.4 | 6.7 |
| `divider` | - | 2.7 | 3.6 | 2.2 | 2.4 | 1.8 |
| `dcc` | 8 | 7.1 | 7.1 | 6.5 | 7.5 | 7.3 |
| `logic` (no corner) | 5 | 2.2 | | | | |
| `flow` (no corner) | 15 | 4.6 | | | | |

Read with the table:
- **The whole transistor loop locks at tt** from a start -662 ppm off with a +100 ps phase
  step, settled in 85 ns, and the model, started from the same measured error, follows it
  within 2.0 % of the step. Its start is the planned one since the fits carry the top-level
  ring's offset from the fitted ring (about 0.2 % slower at the same vreg, 0.01 % at ff_cold:
  `ring.top_ratio`, measured on the whole deck by `make fits`; row top_offset reads it afresh;
  0.11 % of tt's 0.20 % is the decks' default step control, listed `top-offset-numerics`) and since the
  decks no longer disturb their own start: six refresh swaps of the gate run under the preset's
  hold, and the reference is held high through the alignment (the notes on the whole loop's start
  and on the loop decks' reference gap).
- The whole transistor loop runs at tt only (R10: the bench took 33.7 minutes at tt for 213 ns in this run); at every
  corner, tt included, the specification's two-run form stands in: a settling run of pllcore on
  transistors with the ring and divider behavioural and fitted at the corner, and ten reference
  cycles of the whole deck on transistors started in lock with a 100 ps step. Every start carries
  a frequency error a dead loop can't hide (-600 ppm planned) and a phase step (R16). Off tt the
  model is compared with the settling run, whose oscillator is the fit's: there the agreement
  covers the pump, filter, gate and regulator (listed, `model-agreement-start`).
- At ff_cold the loop decks stop at ngspice's default step control (3 to 6 ns into the ten-cycle
  deck; the gate bench's cause, its femtofarad nodes under the cards' gate tunnelling, fits it)
  and run at chgtol 1e-16, 3.6 times tt's time points; a looser control that ran through moved
  the ring's frequency by 0.12 % (the note on the loop decks' cost).
- The `loop` bench runs on the committed fits (`fits/`), which the `model` bench's fresh fit at the
  same corner must match (row fits_current); rows cycles_start and top_offset hold the top-level
  offset in them against the loop's deck, but can't see an offset that `make fits` and the bench
  share (`top-offset-numerics`).
- Jitter is integrated at 3.0 GHz from the model's loop with each source's noise: the ring's phase
  noise from its impulse sensitivity (charge kicks in one transient) and `.noise` at the cycle's
  bias points, the regulator's and the pump's `.noise`, R2 and R3 thermal noise, the divider's
  edge noise. The phase buffers' own noise is not in it.
- The gate's rows hold from 40 ns after a 1 ns supply ramp; the power-up before it and the body
  terminal are open items (`cbtg-power-up`, `cbtg-body-voltage`).
- CI took 50.7 minutes wall on 8 cores (signoff run 50.0: spec 38.0, faults 12.0; R19: 60 at
  most, 30 as the target) and 315.4 core-minutes of user time in signoff run, over R19's 240
  (listed, `ci-time`): under CI's own pool the runs take about twice the CPU seconds that the same
  runs take on a lightly loaded machine (the `dcc` bench's chains 575 to 655 s a corner against
  268 s at ss_hot outside CI; not traced), and this change added the `dcc` bench and its fault
  (the `dcc` bench again at every corner) and the `flow` bench and its fault. The run before
  took 84 minutes wall on a busier machine; wall time varies about five times between machines.
  The whole loop at tt (33.7 minutes) and the ten-cycle run at ff_cold (35.2) set the floor. The
  `cbtg` bench runs two threads for 3.2 to 4.1 minutes a corner, over its 4 core-minutes
  (`ci-cbtg-share`).
- Quadrature (`quad` bench: the ring and its eight buffers with their loads at an ideal vreg, 3.0
  GHz in the band that the committed fit's search picks, delvtrand of sigma 30 mV/sqrt(nfin) on
  every device from seeds 1 to 16, each seed a short run from the run without mismatch's state):
  the row is missed at tt and ss (sigma 0.89 to 1.42 degree a pair against the 0.7 budget), led by
  the phase buffers' mirror and first inverter; three recorded attempts on copies reached 2.59
  degrees at ss_hot at best and none was adopted (the note on the quadrature's mismatch spread;
  pending). Doubled wires move it by under 0.02 degree (`docs/wires.md`).
- The controller (`rtl/`, `mirquad_ctrl`: start-up, the band search with b against b+1 and the
  reach check, the dead-ring retry, the lock detector on free-running counters across the
  divider's domain in Gray code, the acquisition time-out of 4096 cycles, APB3 registers, the pump
  table generated from `mirquad/cptable.py`, the two-pass duty trim) passes its `logic` bench:
  cocotb on Icarus closes it around the edge model (`mirquad/plant.py`) on each corner's
  committed fit, 46 cases (start-up to lock at N = 8 to 13 on every corner's fit, targets outside
  every band at each end, a dead ring, loops stuck 0.1 % and 0.3 % off that never read locked,
  slips before lock, a lost reference, a loss of lock with and without the restart, the register
  map, the duty trim against a detector with an offset, a reset in a search), and the reset test
  (no unknown output bit). Its fault, the lock detector without its end-of-window check, is caught.
- The duty trim (`dcc` bench, R5, R18): the corrector (`cells/dcc.sp`), its output buffer and the
  detector (`cells/dcd.sp`: a chopper, two averagers, a preamplifier and a StrongARM, offset sigma
  3.1 to 3.8 mV) with seeds 1 to 8 each, inputs of 44, 50 and 56 % duty at the corrector's input
  at 3.0 GHz, trimmed by the controller's rule (`mirquad/trim.py`, tested against
  `rtl/dcc_trim.sv` in Icarus: two passes, chop 0 then 1, the rounded mean): worst 0.18 to 0.42 %
  after trim, no pass at an end code. Not covered: below about 2.6 GHz at ff the corrector's end
  codes miss a 44 or 56 % input (`dcc-range-frequency`), and the 225-degree phase buffer ahead of
  it adds -2.3 to -4.8 % of duty that the bench's source does not carry (`dcc-bench-source`), both
  from the design review of this change (docs/review.md); the trim step is over 0.3 % at ss
  (`dcc-lsb`). Its fault, the upper trim legs' weights reversed, is caught.
- The controller's flow (`flow` bench): `rtl/` through OpenROAD-flow-scripts' stock asap7 flow,
  slow and fast corners with a 5 % derate and the clock at the reference, routed with no
  violation, 1,763 cells on a 25.9 um square die; setup slack 0.225 ns (slow) and 0.497 ns (fast),
  hold 0.050 and 0.022 ns. Its fault, the flow's hold margin with its sign slipped, is caught.
- The divider (`divider` bench, R9) divides right from the ring's lowest frequency to 1.1 times
  its highest at four corners; at ss_cold N = 13 divides by 12 at 5.73 GHz, past the first two
  cells' 5.6 GHz, and the regulator's clamp that R9 names is not built (`ldo-clamp`; the note on
  the first cell's swallow at ss_cold).

Every other row of the specification is pending, with its reason, in `signoff/pending`; the
signoff run leaves every figure in `spec/table.md` of its folder.

Plots (generated by the benches, copied by `make loop` and `make ring`): `docs/img/lock_tt.png`
(the whole loop's phase error and vc after its start, with the model's trajectory, `loop` bench,
tt, schematic) and `docs/img/tuning_tt.png` (tuning curves of the eight bands, `ring` bench, tt,
schematic), both from the signoff run of CI above; `docs/img/ctrl_layout.png`, the controller's
routed layout (`make flow` and `make flow-plot`, the `flow` bench's configuration); and
`docs/img/phase_noise_tt.png`, `docs/img/phase_noise_ss_hot.png`, the phase noise by source, an
estimate from the model's linearised loop on the committed fits (`make pn-plot`).

## Set-up: two commands

    make loop     # the main job: the whole transistor loop at tt, from its preset start, with its plot
    make test     # the tests (pytest) and the sign-off (signoff run signoff/mirquad.toml)

`make` installs the Python packages that the project imports (numpy, matplotlib, pytest, cocotb)
into `.venv`; `.ci/run` also installs the Debian packages it needs (Icarus Verilog among them) and
then calls `make test`.

The project needs these tools of this machine: ngspice 45 with the ASAP7 BSIM-CMG OSDI model
under `$PDK_ROOT/asap7`, Yosys with its built-in `read_slang` (the controller's synthesis test),
Verilator (`make rtl`), and **`signoff`**, the sign-off command, which runs the project's
benches at the five corners and holds each figure to the locked limits. Only a last line of
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failure is on the pending list
(`signoff/pending`, printed by `make signoff`), and the design is not signed off.

## Layout of the project

| path | what |
|---|---|
| `cells/` | one transistor subcircuit a block (leaves), `div.sp` (the divider chain) and `mirquad.sp` (`pllcore`: bias, PFD, pump, filter, gate, hold, regulator; `mirquad`: the top level) |
| `benches/ring.py`, `benches/cbtg.py`, `benches/pll.py`, `benches/quad.py`, `benches/wires.py`, `benches/divider.py`, `benches/logic.py`, `benches/flow.py`, `benches/dcc.py` | the signoff benches `ring`, `cbtg`, `model` and `loop` (one script), `quad`, `wires`, `divider`, `logic` (with `benches/logic_tb.py`, its cocotb cases), `flow` (the controller through the stock OpenROAD flow) and `dcc` (the duty trim with the controller's rule), all command benches |
| `flow/` | the controller's flow configuration for OpenROAD-flow-scripts' asap7 platform, its constraints (ps) and the timer script of the `flow` bench (`make flow`; `make flow-plot` draws `docs/img/ctrl_layout.png` from that run) |
| `rtl/` | the controller `mirquad_ctrl`, synthesisable SystemVerilog (`cp_table.sv` generated by `tools/cptable_sv.py` from `mirquad/cptable.py`; `make rtl` checks it and lints) |
| `benches/loop_behavioural.sp` | the development loop with behavioural PFD, pump, ring and divider (`make loop-behavioural`) |
| `benches/dev/` | development decks of each block (`python3 tools/rundeck.py benches/dev/NAME.sp --corner tt`) |
| `mirquad/` | deck runner, raw-file reader, measurements, the duty detector's decisions (`dcd.py`), the trim rule (`trim.py`), the flow's report reader (`flowreport.py`), the phase noise by source (`pnplot.py`), the quadrature seed loop (`quad.py`), the divider's range runs (`divrange.py`), the controller's plant (`plant.py`), tuning runs and band search figures, pump table, junction rule, the gate's measurements, the fit of the model (`fit.py`), the edge model (`model.py`), the loop decks (`loopdeck.py`) and their judgements (`loopcheck.py`), ring phase noise, regulator noise, seeded mismatch |
| `fits/` | the model's fit at each corner, with the top-level ring's offset from the fitted ring (`ring.top_ratio`, a short run of the whole deck) (generated by `make fits`; the `model` bench fails where a fresh fit moved from it, the `loop` bench's rows cycles_start and top_offset where the offset did; the `loop` bench and the controller's bench run on them) |
| `tables/` | gm/ID and FO4 delay tables and the ring's band plan, generated by `tools/sweep.py` (`make tables`) |
| `signoff/` | the sign-off configuration, the locked limits (a byte-equal copy) and the pending list |
| `docs/datasheet.md` | the datasheet (generated by `tools/datasheet.py` from `docs/datasheet.in.md` and a signoff run, `make datasheet`) |
| `docs/review.md` | the design reviews' findings and the runs that answer them |
| `docs/wires.md` | the doubled-wire-load report: range, third pole and quadrature at single and doubled wire loads by corner, with its plot (generated by `tools/wires_report.py` from a signoff run, `make wires-report`) |
| `docs/notes/` | each design failure met, with its cause and fix |
| `docs/img/` | plots made by the benches (generated; see their captions) |
| `tests/` | pytest tests of the measurement, model, fit, search and deck code, the controller's plant, synthesis and pump table, the quadrature, divider and wires measurements; `tests/cases/` inputs the project writes; `tests/faults/` the deliberate test bugs |
