# Design review findings and what answers them

The plan's design review (the review document of the plan, findings R1 to R11, and its review of
the first loop, R12 to R19) names, for each finding, the test or run that answers it. This table
holds each one's state in this project.
"Built in" means the fix is in the circuit or code; "answered" means the named run exists and
prints the figure; "not built yet" names the bench that will answer it (listed in
`signoff/pending`).

| finding | fix in the design | run that answers it | state |
|---|---|---|---|
| R1 bandwidth: crossover vs -3 dB, gain spread | crossover 5.5 MHz; Icp reference V/R through an ideal resistor scaled like R2 (`cells/bias.sp`); band -> Icp table (`mirquad/cptable.py`) | `model` bench: crossover, -3 dB bandwidth and phase margin at the four R/C extremes, every corner | answered: the `model` bench prints `bw_min_mhz`, `bw_max_mhz`, `pm_min_deg` and the crossover at every corner (rows bandwidth_low, bandwidth_high, phase_margin; figures in the README) |
| R2 jitter: filter thermal floor, R3 | C2 200 pF, C1 = C2/34, C3 = C1/4, R3 near R2 (`cells/lf.sp`, `cells/cbtg.sp`) | `model` bench: jitter by source, estimated | answered: the `model` bench prints `jitter_ps` and each source's share at every corner, estimated (row jitter at ss). C2 is 100 pF and R2 1.7 kohm since the regulator's alpha = 0.5 (the note on the pump's range) |
| R3 quadrature: the 0-degree buffer drove the corrector | ck_wr from the 225-degree buffer, divider from the 45-degree one, copies of both loads on 135 and 315 degrees (`cells/mirquad.sp`) | `quad` bench, mismatch off: systematic error, beside the seed loop | built in; run not built yet (`bench-quad`) |
| R4 gate refresh stepped R3 within a cycle | two bootstrap capacitors a half, used in turn, swapped break-before-make once a reference cycle away from the pump pulse (`cells/cbtg.sp`, `cells/cbtg_clk.sp`) | `cbtg` bench: Ron sampled through the whole cycle, worst instant and mean, 0.15 to 0.55 V | answered: the `cbtg` bench prints `ron_var_pct`, `pole_min_mhz`, `pole_max_mhz` at every corner (rows gate_flatness, third_pole_low, third_pole_high) |
| R5 duty trim: chopping each decision | chop ahead of the averagers in the detector (`cells/dcd.sp`); two-pass trim in the controller | `dcc` bench per seed; logic bench two-pass case | detector's chop built in; trim logic and runs not built yet (`bench-dcc`, `rtl-controller`) |
| R6 band search judged reach at VDD/2 only | compare b with b+1; reach check at 0.31*VDD and 0.68*VDD; acquisition time-out | `ring` bench prints `reach` and `reach_margin_mv`; logic bench every N at every corner fit | ring figure answered (rows `search_reach`, `reach_tap_high`, `reach_tap_low`); logic not built yet (`bench-logic`) |
| R7 the ring could start latched | `rst` pulls a0 low and a0b high, matched off copies on the other taps (`cells/ring.sp`) | `ring` bench starts every band from a supply ramp with all nodes at 0 and no .ic | answered: `ring.started` (row `ring_starts`) |
| R8 per-window count match claims lock on a slip | free-running counters compared in Gray code, +-1 over 1024 cycles | logic bench with the model detuned 0.1 % and 0.3 % | not built yet (`rtl-controller`, `bench-logic`) |
| R9 divider qualified near the window only | chain sized for the ring's lowest to highest frequency plus 10 % | `ring` bench prints `fring_lo_ghz` and `fring_hi_ghz`; a divider bench prints the range it divides right | ring figures answered; divider bench not built yet (`bench-divider`) |
| R10 CI time of the transistor loop | preset start within 2 mV of lock, 50 to 100 ps phase step; the whole loop at tt only, the two-run form at every corner (R19) | `loop` bench prints `sim_ns` and `wall_s` | answered |
| R11 hold must settle the filter before the first count | hold from power-up; low source impedance (`cells/vhold.sp`) | `cbtg` bench with `vhold` and the filter: distance of vf and vc from the hold voltage at the first count | answered: the `cbtg` bench's cold start prints `vf_hold_err_mv` and `vc_hold_err_mv` (at the first count) and their values at close at every corner, and the model's cold start (`model` bench, `lock_us`) carries the step at close that the fit's hold run measures. The hold's development deck (schematic, tt, ss_hot, ff_hot, ff_cold) puts vc within 2 mV of its tap in 33 to 78 ns, but vf only within 21 to 71 mV at 150 ns: C2 sits behind R2 (171 ns), whatever drives vf; vf is within 1 to 9 mV at 768 ns, when the loop closes after a cold start (the note on vf's settling), a step that the model's cold start must carry |

## Second review of the plan (cases read from the plan, nothing simulated by that review)

| case | held for the plan? | what answers it | state |
|---|---|---|---|
| S1 the reach check rejects legal frequencies that the range rows pass: the range rows measure at 0.20 and 0.50 V at every corner, while the reach taps scale with VDD (0.452 V at ss, 0.228 V at ff) | yes: with the plan's numbers, a ring that passes range_high by 10 % can count 30 or 31 at the upper tap at ss for N = 13, and one that passes range_low exactly counts 34 at the lower tap at ff for N = 8 | the ring must reach 3.25 GHz at 0.68*VDD and 2.0 GHz at 0.31*VDD with one count of 32 to spare at every corner: project rows `reach_tap_high` (band 7 at 0.68*VDD >= 3.36 GHz, N = 13 counts 33) and `reach_tap_low` (band 0 at 0.31*VDD <= 1.93 GHz, N = 8 counts 31) on the `ring` bench; start-up with N = 8 and N = 13 at every corner fit in the logic bench | ring rows built; the logic cases are not built yet (`bench-logic`) |
