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
benches in the signoff run of CI (`.ci/run`) on a clean clone of commit 1b9b6ef (2026-12-22, SIGNOFF OPEN, 57.6 minutes wall on 8 cores, 406.8 core-minutes of user time in signoff run), each naming its bench; "model" marks
a figure of the edge model fitted to the schematic's block benches at that corner. Jitter and
phase noise are estimates from simulated sensitivities (the ring's impulse response to charge
kicks, `.noise` of the regulator and the pump) and device noise, not a transient measurement.
Corners: tt (25 C, 0.70 V), ss_cold, ss_hot, ff_cold, ff_hot.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | bench, source |
|---|---|---|---|---|---|---|---|
| range_low: band 0 at vc 0.20 V | <= 2.0 GHz | 0.99 | 0.67 | 0.83 | 1.29 | 1.48 | `ring`, schematic |
| range_high: band 7 at vc 0.50 V | >= 3.25 GHz | 5.50 | 4.34 | 4.11 | 6.94 | 6.51 | `ring`, schematic |
| band_overlap | >= 15 % | 58.3 | 61.6 | 52.6 | 57.6 | 50.8 | `ring`, schematic |
| tuning_monotonic, ring_starts (R7) | 1 | 1 | 1 | 1 | 1 | 1 | `ring`, schematic |
| reach_tap_low / reach_tap_high (project) | <= 1.93 / >= 3.36 GHz | 1.08 | 0.71 | 0.88 | 1.44 | 1.62 | `ring` |
| | | 5.26 | 3.96 | 3.82 | 6.94 | 6.51 | (upper tap) |
| search_reach margin (R6, project) | >= 20 mV | 108 | 115 | 111 | 85 | 75 | `ring`, schematic |
| Kvco from vc at 3.0 GHz, band the ring bench's search picks | (4 to 9 GHz/V planned) | 6.61 | 7.87 | 6.91 | 5.90 | 4.61 | `ring`, schematic |
| band picked for N = 12: the ring bench's search on its curves at VDD/2 |  | 3 | 7 | 7 | 1 | 1 | `ring`, schematic |
| ... and the fit's search on its run at the hold (the loop's band) |  | 3 | 7 | 6 | 1 | 1 | `model`, schematic |
| bandwidth_low / bandwidth_high: -3 dB, least / most of the four R/C extremes | >= 3 / <= 15 MHz | 8.54 | 8.75 | 8.32 | 11.13 | 8.73 | `model`, model |
| | | 8.58 | 8.81 | 8.39 | 11.41 | 8.77 | |
| crossover (nominal R, C) | (5.5 MHz planned) | 5.09 | 5.04 | 4.77 | 6.66 | 5.33 | `model`, model |
| phase_margin, least of the four R/C extremes | >= 45 deg | 59.2 | 58.5 | 58.4 | 55.9 | 59.0 | `model`, model |
| jitter, 10 kHz to 100 MHz (row at ss only) | <= 5 ps | 2.02 | 2.64 | 2.56 | 1.43 | 1.58 | `model`, model, estimated |
| ... of it: ring | (2 ps budget) | 0.87 | 0.88 | 1.00 | 0.72 | 0.90 |  |
| ... regulator | (1.5 ps) | 1.05 | 1.50 | 1.43 | 0.62 | 0.72 |  |
| ... R2 / R3 | (2 ps) | 1.07 | 1.42 | 1.21 | 0.70 | 0.71 |  |
| | | 0.70 | 0.93 | 0.85 | 0.46 | 0.49 | |
| ... pump / divider | (1 ps) | 0.73 | 1.02 | 1.13 | 0.66 | 0.62 |  |
| | | 0.15 | 0.20 | 0.24 | 0.11 | 0.13 | |
| cold_start_lock (stretch): power-up, search, acquisition | <= 1.5 us | 1.48 | 1.88 | 1.78 | 1.32 | 1.31 | `model`, model |
| fits_current (project): fit parameters moved from fits/ | 0 | 0 | 0 | 0 | 0 | 0 | `model` |
| gate_flatness: Ron's worst instant over 0.15 to 0.55 V | <= 5 % | 1.90 | 1.65 | 1.77 | 2.85 | 2.22 | `cbtg`, schematic |
| third_pole_low / third_pole_high | >= 100 / <= 250 MHz | 165 | 128 | 111 | 223 | 196 | `cbtg`, schematic |
| | | 168 | 130 | 113 | 230 | 200 | |
| gate_stress (project, R14, R20): worst pair from t = 0, body by R20's rule: worst of the 1 ns ramp, the 1 us ramp and the Ron run | <= 1.1 VDD | 1.739 | 1.687 | 1.817 | 1.729 | 1.845 | `cbtg`, schematic (pending) |
| ... the 1 ns ramp's run / the 1 us ramp's run |  | 1.538 | 1.551 | 1.546 | 1.530 | 1.534 |  |
| | | 1.155 | 1.193 | 1.267 | 1.133 | 1.313 | |
| gate_junctions (project, R14, R20): most forward bias from t = 0 | <= 50 mV | 249 | 281 | 211 | 253 | 184 | `cbtg`, schematic (pending) |
| ... the 1 ns ramp / the 1 us ramp / the Ron run |  | 249 | 281 | 211 | 253 | 184 |  |
| | | 131 | 115 | 129 | 142 | 154 | |
| | | 44 | 35 | 37 | 60 | 58 | |
| vf / vc from the hold voltage at the first count (R11), mV | (2 mV planned) | -24.3 | -30.2 | -34.7 | -15.2 | -16.9 | `cbtg`, schematic |
| | | 0.2 | -0.4 | -1.7 | 1.3 | 0.9 | |
| (not a row) vf inside 0.15 to 0.55 V after POWERUP's start, ns (gate_en rises at 64) |  | 0.69 | 0.98 | 1.06 | 0.47 | 0.50 | `cbtg`, schematic |
| lock_tt, lock_corners: `locked` (the whole loop at tt and the two-run form; the two-run form elsewhere) | 1 | 1 | 1 | 1 | 1 | 1 | `loop`, schematic |
| settle_locks (project): settling run (pllcore on transistors, fitted ring and divider) | 1 | 1 | 1 | 1 | 1 | 1 | `loop`, schematic |
| its start's frequency error, ppm | (-600 planned; >= 300 by size) | -614 | -593 | -606 | -606 | -600 |  |
| its mean phase error once settled, ps | (25 ps in the lock test) | 0.6 | -0.9 | 2.5 | 0.3 | -1.5 |  |
| cycles_count / cycles_sign (project): ten cycles on transistors started in lock | 1 | 1 | 1 | 1 | 1 | 1 | `loop`, schematic |
| | | 1 | 1 | 1 | 1 | 1 | |
| cycles_start (project): the ten-cycle run's start, ppm | <= 300 | 23 | 90 | 30 | 65 | 13 | `loop`, schematic |
| top_offset (project): top-level ring against the fitted ring, read at that start, ppm | <= 5000 | 2028 | 1787 | 1884 | 58 | 2028 | `loop`, schematic |
| (not a row) charge around the enable beyond the fitted one, settling run / ten-cycle run, fC |  | -0.20 | -0.15 | -0.27 | -0.26 | -0.46 | `loop`, schematic |
| | | -0.21 | -0.16 | -0.24 | -0.29 | -0.41 | |
| the whole loop at tt: its start, ppm / settling time, ns | (-600 planned) | -570 | - | - | - | - | `loop`, schematic |
| | | 81 | - | - | - | - | |
| model_agreement: largest model-transistor gap, % of the phase step | <= 20 % | 3.0 | 2.5 | 2.6 | 2.2 | 4.1 | `loop` (whole loop at tt, settling run elsewhere) |
| reference_spur: largest 250 MHz sideband of ck_wr | <= -32 dBc | -67.5 | -49.4 | -52.9 | -48.6 | -53.1 | `loop` (whole loop at tt, ten-cycle run elsewhere: reads high) |
| power (tt only): the locked loop, every block with its loads | <= 16 mW | 6.00 | - | - | - | - | `loop`, schematic |
| ioff (project, R23): the IP's supply current with en and gate_en low after power-up, uA (row at tt) | <= 10 uA | 5.71 | 2.47 | 41.61 | 3.63 | 75.83 | `loop`, schematic |
| quadrature: worst adjacent pair over 16 seeds, 3.0 GHz, untrimmed | <= 2.5 deg | 2.20 | 2.50 | 2.45 | 1.98 | 1.89 | `quad`, schematic |
| ... with no mismatch (R3) | (0.3 deg) | 0.0004 | 0.0005 | 0.0003 | 0.0008 | 0.0005 | `quad`, schematic |
| ... sigma an adjacent pair | (0.7 deg) | 0.76 | 0.83 | 0.83 | 0.73 | 0.69 | `quad`, schematic |
| range_low_wires2x / range_high_wires2x: wire loads doubled | <= 2.0 / >= 3.25 GHz | 0.98 | 0.67 | 0.83 | 1.28 | 1.47 | `wires`, schematic |
| | | 5.47 | 4.31 | 4.08 | 6.93 | 6.52 | |
| third_pole_low_wires2x / third_pole_high_wires2x | >= 100 / <= 250 MHz | 165 | 128 | 111 | 224 | 196 | `wires`, schematic |
| | | 167 | 130 | 113 | 229 | 200 | |
| quadrature_wires2x (stretch) | <= 2.5 deg | 2.21 | 2.49 | 2.43 | 1.96 | 1.88 | `wires`, schematic |
| divider_range (project, R9): the chain with the 45-degree buffer divides right, N = 8 and 13 | 1 | 1 | 0 | 1 | 1 | 1 | `divider`, schematic (ss_cold pending) |
| ... at the ring's lowest (band 0, vc = 0) / 1.1 times its highest (band 7, vc = VDD), GHz |  | 0.33 | 0.17 | 0.41 | 0.36 | 0.69 |  |
| | | 7.26 | 5.84 | 5.14 | 9.35 | 8.29 | |
| duty_cycle: worst \|duty - 50 %\| of ck_wr after the trim, inputs 44/50/56 % at the corrector, seeds 1 to 8, 3.0 GHz | <= 1 % | 0.23 | 0.42 | 0.37 | 0.25 | 0.22 | `dcc`, schematic |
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
| `ring` | 10 | 12.3 | 10.5 | 8.4 | 7.3 | 6.4 |
| `model` | 8 | 2.8 | 3.1 | 2.2 | 2.6 | 1.6 |
| `cbtg` | 4 | 4.9 | 12.8 | 5.0 | 5.0 | 4.2 |
| `loop` | 45 at tt, 10 elsewhere | 34.9 | 17.6 | 16.3 | 42.4 | 18.2 |
| `quad` | 8 | 3.9 | 3.7 | 3.9 | 4.2 | 4.4 |
| `wires` | 10 | 8.5 | 8.3 | 8.5 | 9.9 | 9.5 |
| `divider` | - | 3.1 | 4.1 | 2.5 | 2.8 | 1.8 |
| `dcc` | 8 | 9.0 | 11.9 | 6.3 | 6.7 | 6.7 |
| `logic` (no corner) | 5 | 2.3 | | | | |
| `flow` (no corner) | 15 | 4.8 | | | | |

Read with the table:
- **The whole transistor loop locks at tt** from a start -570 ppm off with a +100 ps phase
  step, settled in 81 ns, and the model, started from the same measured error, follows it
  within 3.0 % of the step. Its start is the planned one since the fits carry the top-level
  ring's offset from the fitted ring (about 0.2 % slower at the same vreg, 0.01 % at ff_cold:
  `ring.top_ratio`, measured on the whole deck by `make fits`; row top_offset reads it afresh;
  0.11 % of tt's 0.20 % is the decks' default step control, listed `top-offset-numerics`) and since the
  decks no longer disturb their own start: six refresh swaps of the gate run under the preset's
  hold, and the reference is held high through the alignment (the notes on the whole loop's start
  and on the loop decks' reference gap).
- The whole transistor loop runs at tt only (R10: the bench took 34.9 minutes at tt, the whole loop's run and the off-current run beside it, in this run); at every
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
- The gate's off state (R20): with `gate_en` low (reset, IDLE, the first 16 cycles of POWERUP)
  no boost or kick runs and the bootstrap domain is parked on its rails; the `cbtg` bench follows
  the controller's order from a 1 ns and a 1 us supply ramp and judges rows gate_stress and
  gate_junctions from t = 0 with R20's body rule (gate to body where the device has no channel).
  Both rows are missed at every corner (pending with their figures): the P half's connect switches
  stand 1.69 to 1.84 VDD gate to well (2 VDD - vf with the well on vdd) and the 1 ns ramp
  forward-biases the park's p+ over gni's well (184 to 281 mV worst of the runs). Two rounds of
  attempts are in the note on the gate's off state, with a third lead (the switches' wells on
  fz) analysed and not run. The park after a stop or a relock does not hold (the design review's
  M1, `cbtg-gen-fall`).
- The IP off (R23): the phase buffers, the detector and the divider stop with `en` low; the whole
  top level with `en` and `gate_en` low, the reference running and the ring stopped draws 5.71 uA
  at tt (row ioff, <= 10 uA), 2.47 at ss_cold, 41.6 at ss_hot, 3.63 at ff_cold and 75.8 at ff_hot
  (`loop` bench, schematic, the off state after power-up; after a stop: `cbtg-park-current`,
  `ioff-start-state`). The power at tt rose from 3.76 to 6.00 mW with the buffers' biased rebuild
  (the eight buffers 3.31 mW, over the plan's 2.7: `phbuf-power`).
- CI took 57.6 minutes wall on 8 cores (signoff run 56.0: spec 44.6, faults 11.4; R19: 60 at
  most, 30 as the target), inside the 60, and 406.8 core-minutes of user time in signoff run, over
  R19's 240 (listed, `ci-time`): this change added the gate bench's two supply ramps, the
  off-current run beside the whole loop and the buffers at four times their fins. The whole loop
  at tt (34.9 minutes) and the loop bench at ff_cold (42.4) set the floor. The `cbtg` bench takes
  4.2 to 5.0 minutes a corner and 12.8 at ss_cold (its numerics retry), over its 4 core-minutes
  (`ci-cbtg-share`). Wall time varies about five times between machines.
- Quadrature (`quad` bench: the ring and its eight buffers with their loads at an ideal vreg, 3.0
  GHz in the band that the committed fit's search picks, delvtrand of sigma 30 mV/sqrt(nfin) on
  every device from seeds 1 to 16, each seed a short run from the run without mismatch's state):
  met at every corner, 1.89 to 2.50 degrees worst of 16 seeds (sigma 0.69 to 0.83 degree a pair),
  since the quadrature buffers are a variant at four times the fins and current
  (`cells/phbufq.sp`) and every tail comes from the bias cell (R24; the note on the quadrature's
  mismatch spread, with each device's one-sigma share). The tail still moves with the corner
  (-22 % at ss_hot, +39 % at ff_hot: `phbuf-tail-corner`). Doubled wires move it by under 0.02
  degree (`docs/wires.md`).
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
  `rtl/dcc_trim.sv` in Icarus: two passes, chop 0 then 1, the rounded mean): worst 0.22 to 0.42 %
  after trim, no pass at an end code. Not covered: below about 2.6 GHz at ff the corrector's end
  codes miss a 44 or 56 % input (`dcc-range-frequency`), and the 225-degree phase buffer ahead of
  it adds -2.3 to -4.8 % of duty that the bench's source does not carry (`dcc-bench-source`), both
  from the design review of this change (docs/review.md); the trim step is over 0.3 % at ss
  (`dcc-lsb`). Its fault, the upper trim legs' weights reversed, is caught.
- The controller's flow (`flow` bench): `rtl/` through OpenROAD-flow-scripts' stock asap7 flow,
  slow and fast corners with a 5 % derate and the clock at the reference, routed with no
  violation, 1,756 cells; setup slack 0.225 ns (slow) and 0.496 ns (fast), hold 0.062
  and 0.027 ns. Its fault, the flow's hold margin with its sign slipped, is caught.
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
