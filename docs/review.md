# Design review findings and what answers them

The plan's design review (the review document of the plan, findings R1 to R11, its review of the
first loop, R12 to R19, and its review of the controller, quadrature, divider and wires, R20 to R25) names, for each finding, the test or run that answers it. This table
holds each one's state in this project.
"Built in" means the fix is in the circuit or code; "answered" means the named run exists and
prints the figure; "not built yet" names the bench that will answer it (listed in
`signoff/pending`).

| finding | fix in the design | run that answers it | state |
|---|---|---|---|
| R1 bandwidth: crossover vs -3 dB, gain spread | crossover 5.5 MHz; Icp reference V/R through an ideal resistor scaled like R2 (`cells/bias.sp`); band -> Icp table (`mirquad/cptable.py`) | `model` bench: crossover, -3 dB bandwidth and phase margin at the four R/C extremes, every corner | answered: the `model` bench prints `bw_min_mhz`, `bw_max_mhz`, `pm_min_deg` and the crossover at every corner (rows bandwidth_low, bandwidth_high, phase_margin; figures in the README) |
| R2 jitter: filter thermal floor, R3 | C2 200 pF, C1 = C2/34, C3 = C1/4, R3 near R2 (`cells/lf.sp`, `cells/cbtg.sp`) | `model` bench: jitter by source, estimated | answered: the `model` bench prints `jitter_ps` and each source's share at every corner, estimated (row jitter at ss). C2 is 100 pF and R2 1.7 kohm since the regulator's alpha = 0.5 (the note on the pump's range) |
| R3 quadrature: the 0-degree buffer drove the corrector | ck_wr from the 225-degree buffer, divider from the 45-degree one, copies of both loads on 135 and 315 degrees (`cells/mirquad.sp`) | `quad` bench, mismatch off: systematic error, beside the seed loop | answered: the `quad` bench's run without mismatch puts every adjacent pair within 0.0002 to 0.0019 degree of 90 at the five corners (`sys_err_deg`, schematic, at 3.0 GHz in the band that the committed fit's search picks) |
| R4 gate refresh stepped R3 within a cycle | two bootstrap capacitors a half, used in turn, swapped break-before-make once a reference cycle away from the pump pulse (`cells/cbtg.sp`, `cells/cbtg_clk.sp`) | `cbtg` bench: Ron sampled through the whole cycle, worst instant and mean, 0.15 to 0.55 V | answered: the `cbtg` bench prints `ron_var_pct`, `pole_min_mhz`, `pole_max_mhz` at every corner (rows gate_flatness, third_pole_low, third_pole_high) |
| R5 duty trim: chopping each decision | chop ahead of the averagers in the detector (`cells/dcd.sp`); two-pass trim in the controller (`rtl/dcc_trim.sv`: chop 0 then 1, decisions de-chopped by XOR, the rounded mean, `trim_fail` at an end code, 96 cycles after each step) | `dcc` bench per seed; logic bench two-pass case | the controller's trim built and its logic-bench cases pass (trim_p, trim_m: offsets of both signs, the final code within one LSB of the true one; trim_end: `trim_fail`); the `dcc` bench runs the same rule (`mirquad/trim.py`, tested against `rtl/dcc_trim.sv` in Icarus on 32 decision sequences: codes and flags equal) on the detector's decisions for seeds 1 to 8 and inputs of 44, 50 and 56 % at every corner, printing each seed's codes: see R18 |
| R6 band search judged reach at VDD/2 only | compare b with b+1; reach check at 0.31*VDD and 0.68*VDD; acquisition time-out (`rtl/bandcal.sv`, `rtl/seq.sv`: 4096 cycles) | `ring` bench prints `reach` and `reach_margin_mv`; logic bench every N at every corner fit | answered: ring rows `search_reach`, `reach_tap_high`, `reach_tap_low`; the `logic` bench starts up and locks at N = 8 to 13 on each of the five committed fits (30 cases, the band among the model search's outcomes), and a target outside every band at each end gives `cal_fail` with the loop never closed and no lock claimed (cases reach_low, reach_high) |
| R7 the ring could start latched | `rst` pulls a0 low and a0b high, matched off copies on the other taps (`cells/ring.sp`) | `ring` bench starts every band from a supply ramp with all nodes at 0 and no .ic | answered: `ring.started` (row `ring_starts`); the controller pulses `ring_rst` at power-up and before each search, and a zero count retries once then raises `ring_fail` (`logic` bench cases dead_ring, dead_revives) |
| R8 per-window count match claims lock on a slip | free-running counters compared in Gray code (`rtl/lockdet.sv`, `rtl/divcount.sv`): within +-1 over 1024 cycles and back at its zero at the window's end (a steady error of 0.1 % moves it by one over a window), lost outside +-2; the divider count sampled half a reference period from the locked divider edge | logic bench with the model detuned 0.1 % and 0.3 % | answered: the `logic` bench's loop stuck 0.3 % slow and 0.1 % fast (cases stuck_m0p3, stuck_p0p1) never reads locked and ends in `lock_fail`; the fault `tests/faults/lockdet_no_end_check.patch` (the window's end check dropped, as the architecture's one-line wording reads) reads the 0.1 % loop locked and is caught (row logic_bench) |
| R9 divider qualified near the window only | chain sized for the ring's lowest to highest frequency plus 10 % | `ring` bench prints `fring_lo_ghz` and `fring_hi_ghz`; the `divider` bench measures the ring group's lowest (band 0, vc = 0) and highest (band 7, vc = VDD) frequencies itself and drives the 45-degree buffer and the chain at the lowest and 1.1 times the highest, N = 8 and 13 | divider bench built (project row `divider_range`): divides right at both ends at tt, ss_hot, ff_cold and ff_hot; at ss_cold N = 13 divides by 12 at 1.1 times the ring's top (5.73 GHz against the chain's 5.6): the regulator's clamp is not built (`ldo-clamp`; the note on the first cell's swallow at ss_cold). The ring bench's `fring_hi_ghz` reads 7 to 11 % under the divider bench's settled top (`ring-fring-hi`) |
| R10 CI time of the transistor loop | preset start within 2 mV of lock, 50 to 100 ps phase step; the whole loop at tt only, the two-run form at every corner (R19) | `loop` bench prints `sim_ns` and `wall_s` | answered |
| R11 hold must settle the filter before the first count | hold from power-up; low source impedance (`cells/vhold.sp`) | `cbtg` bench with `vhold` and the filter: distance of vf and vc from the hold voltage at the first count | answered: the `cbtg` bench's cold start prints `vf_hold_err_mv` and `vc_hold_err_mv` (at the first count) and their values at close at every corner, and the model's cold start (`model` bench, `lock_us`) carries the step at close that the fit's hold run measures. The hold's development deck (schematic, tt, ss_hot, ff_hot, ff_cold) puts vc within 2 mV of its tap in 33 to 78 ns, but vf only within 21 to 71 mV at 150 ns: C2 sits behind R2 (171 ns), whatever drives vf; vf is within 1 to 9 mV at 768 ns, when the loop closes after a cold start (the note on vf's settling), a step that the model's cold start must carry |
| R12 jitter: ring too small, regulator noise at full gain | ring scaled (base 56 fins, legs 28/64/128, 65 fF taps: 0.96 mW at 3.0 GHz, tt); regulator rebuilt with alpha = 0.5 (vreg = (vc + Vb)/2 by matched pairs, Vb = 0.65 VDD filtered), Kvco from vc 4.2 to 8.5 GHz/V; filter R2 1.7 kohm, C2 100 pF (the note on the pump's range); pump table from the band plan | before resizing at ss_hot: regulator `.noise` and the ring's kicks (mirquad.ldonoise, mirquad.ringnoise; ring 2.90 ps); after: the `model` bench's `jitter_ps` by source at every corner, estimated | answered: 2.6 ps at ss_hot and ss_cold (model, estimated from the schematic's sensitivities and device noise), row jitter met; the regulator's noise (3.2 to 3.8 nV/rtHz) stays over its 3 nV target (`ldo-noise`) |
| R13 quadrature: 2-fin buffer inputs | phase buffers with 80-fin pairs and mirrors, their gates the taps' load; the ring scaled (R12) | sensitivities at tt after resizing (+30 mV on a buffer input: +2.35 before, +1.95 degrees after; on a ring pull-down +0.30 / -0.60 before, +0.16 / -0.30 after); four seeds at tt (mirquad.mismatch): 0.64 degree rms an adjacent pair, worst 1.25 | answered: see R24 (the biased buffers; row quadrature met at every corner). Before them the `quad` bench read 3.12 degrees at tt, 3.68 ss_cold, 4.05 ss_hot, 2.34 ff_cold, 2.47 ff_hot |
| R14 the gate can't be built in this kit; oxide overstress | NMOS bodies on vss, negative nodes on p+ only, boosted nodes held within 1.1 VDD (cells/cbtg.sp, cbtg_clk.sp; the note on R14) | `cbtg` bench: `stress_max_vdd` and `fwd_max_mv` over the refresh cycle and a long close low, every corner (project rows gate_stress, gate_junctions) | answered from 40 ns after the supply ramp before the off state: at most 1.049 VDD and 38 mV. Since R20 the rows judge from t = 0 at a 1 ns and a 1 us ramp with the body pairs, and are not met (see R20: `mirquad:spec:gate_stress`, `mirquad:spec:gate_junctions`) |
| R15 no junction areas | one rule from the fin count (mirquad/junction.py: A = nfin 27 nm x 34 nm, P = 2 (nfin 27 nm + 34 nm)) on every device of every cell and the kit cells the decks include | `tests/test_junctions.py` over `cells/`; every bench rerun | answered |
| R16 the lock test passes a loop that never closes | every start carries a frequency error (-600 ppm, the preset off the lock voltage) as well as a phase step; the judgement asks the final frequency within 100 ppm and 10 % of the start's error, the error within 25 ps, the drift within 2 ps | pytest cases with a free-running clock (`tests/test_measure.py`); the loop bench's own start; at review, the loop bench on a copy with the loop never closed | answered: the loop bench at tt on a copy with `tests/faults/loop_never_closed.patch` (cp_en held low in the loop decks, `--whole no`): the settling run kept -725 ppm of its -612 ppm start, its error reaching 235 ps, and the ten-cycle run's charge was -1.7 fC where the errors asked +25.0 fC: settle_locked 0, cycles_sign 0, locked 0. (Before the pump's enable moved to the bias, the same run with the pump's enable tied low kept -580 ppm of -524 ppm.) |
| R17 the lock transient is not the planned loop's | the pump's enable charge measured and modelled (q_enable); the pump's 40 ns UP dead time after the close removed by enabling the pump with the bias (the note on the pump's enable); the loop decks' start held at its preset (the note on the loop runs' start); the decks' own start disturbances removed: six refresh swaps of the gate under the preset's hold and the reference held high through the alignment, the start read over four divider periods, the top-level ring's offset carried in the fits (the notes on the loop decks' reference gap and on the whole loop's start) | `loop` bench: `model_err_pct` against the whole loop at tt and the settling run elsewhere; the model's trajectory written beside the transistors' (settle.csv, loop.csv); `*_q_start_fc`, the charge around the enable beyond the fitted one | answered: in the CI run the model follows the whole loop at tt within 2.7 % and the settling runs within 1.4 to 3.3 %; the undershoot and the slow tail were the decks' start (the refresh's start-up draw at the release or the enable, 2 to 4 fC), not the loop |
| R18 the duty trim cannot close at the extreme corners | the corrector widened (`cells/dcc.sp`: 12 fF, 7 kohm always-on paths, legs scaled by 0.72; the chain amplifies its input's duty error 1.7 to 2 times, so the range asked is more than 6 %: the note on the trim's range); the detector given a resistively loaded 192-fin preamplifier ahead of a 16-fin StrongARM, and its latch's state-dependent load (a 2 to 4 mV hysteresis that the chop could not cancel) removed; the complement inverter balanced, N/P 6/8 (the note on the detector's decision offset) | detector at ff_cold with +21 mV on one preamplifier input; `dcc` bench per seed | answered: the comparator's offset sigma 3.4 mV at tt, 3.8 at ss_hot, 3.1 at ff_cold (seeded runs of `python -m mirquad.dcd offset`, schematic; R18 asks under 5); the systematic threshold without mismatch within 0.05 % of 50 % in both chop states at the five corners; at ff_cold +21 mV on one input moves the two chop states' thresholds to -1.448 and +1.455 %, whose mean (+0.004 %) the two passes take. Row duty_cycle met at every corner, see the README's table for the CI run's figures; the trim's LSB is over 0.3 % at the ss corners (`dcc-lsb`) |
| R19 CI time | ring bench in one start-up a corner, segments at their own steps, its regulator preset after the ring starts (the note on the ring bench's CI time); fits without noise in the loop bench; the two-run form off tt, its two runs side by side; static bits through resistors; no preset search; a corner's loop runs start at the numerics that the corner needs; the whole loop 20 ns past the model's window; the cbtg and model benches' runs side by side (the note on CI time) | each bench prints its wall time; README table from the CI run | in part: the last CI run (of 1b9b6ef) took 57.6 minutes wall on 8 cores, inside the 60-minute limit (50.7 in the run of 9e604de), and 406.8 core-minutes of user time (315.4 before), over R19's 240 (`ci-time`); the whole loop at tt (33.7 minutes) and the ten-cycle run at ff_cold (35.2) set the wall floor; the note on CI time gives the cut that would lower it (a preset of the gate's bootstrap nodes); the `cbtg` bench is over its share (`ci-cbtg-share`); wall times in the README |
| R20 the gate overstressed whenever the PLL is off and at power-up | an off state on `gen` (the controller's `gate_en`: low in reset, IDLE and the first 16 cycles of POWERUP, while the hold brings vf into the window): no phase or kick runs, gni, the N tops, qa/qb, ka/kb and fz are parked on their rails by PMOS driven from a level shifter in gni's domain (no threshold's drop), gp and pk parked at VDD, the refresh clock stopped with pa and pb low; a start mode for the first reference cycles after gen rises; the body rule in the stress figure (gate to body where the device has no channel) (`cells/cbtg.sp`, `cells/cbtg_clk.sp`, `rtl/seq.sv`; the note on the gate's off state) | `cbtg` bench: the controller's order from a supply ramp at 1 ns and at 1 us (reset, IDLE with the hold off, hold on, gen, refresh, a reach slot's move, close, a long close low), rows gate_stress and gate_junctions from t = 0 with the body pairs | in part: the power-up park holds the gate within 1.06 VDD from the ramp to gen's rise (1.33 before; the park after a stop or at a relock fails, review finding M1) and vf is inside its window within about 1 ns of POWERUP's start (T_GATE 64 ns); the rows, now judged from t = 0 at both ramps with the body pairs, are not met at any corner: the P half's connect switches reach 1.69 to 1.84 VDD gate to well and the 1 ns ramp 184 to 281 mV forward (the CI run of 1b9b6ef) (`mirquad:spec:gate_stress`, `mirquad:spec:gate_junctions`; figures by corner in the README); `cbtg-power-up` and `cbtg-body-voltage` folded into those two rows. Not run: gen falling after a relock's refresh; the loop decks from the parked state (they start with gate_en high); a third round's lead (the connect switches' wells on fz, analysed in the note on the gate's off state) |
| R21 the regulator passes the supply above the loop's bandwidth | not built (the next change: VDD fed forward or the output decap with the second pole moved out) | supply rejection at 10 MHz, 250 MHz and 1 GHz at every corner; the spur with 10 mV of 250 MHz on VDD; the model's jitter with supply noise | not built yet (`ldo-psrr`) |
| R22 a new N written while locked is accepted and never applied | not built (the next change: a legal write of N outside IDLE, FAIL and LOST is a relock request) | `logic` bench cases of an N change while locked, 12 to 9 and 9 to 13 | not built yet (`ctrl-relock-n`) |
| R23 the phase buffers draw 3 to 5 mA with the PLL off | `phbuf` and `phbufq` with `en`: the tail off and node o held at 0 (out low) while en is low; the detector's tail behind an en switch; the divider's cells reset while en is low, so the chain stops with every clock low (its power-up state drew 2.7 uA at tt, 12.9 at ff_hot: the note on the divider's stopped state) (`cells/phbuf.sp`, `cells/phbufq.sp`, `cells/dcd.sp`, `cells/div.sp`, `cells/div23.sp`) | `loop` bench: `ioff_ua`, the whole top level with en and gate_en low and the reference running, every corner (project row ioff, <= 10 uA at tt) | in part: `ioff_ua` at every corner in the loop bench (README: the CI run), the off state after power-up only; after a stop the parked gate alone draws 2.6 to 12 uA at tt (review findings M2, M3: `cbtg-park-current`, `ioff-start-state`); a development run of the whole top level at tt read 5.72 uA (10.87 uA with the divider's power-up state before its reset; 3,864 uA on the cells before this change) |
| R24 the buffers' tail follows the corner; the stages after the pair carry most of the spread | every tail from the bias cell's new output (ibuf: V/Rc mirrored to a shared PMOS diode line, 1 pF to vdd); the four quadrature buffers a variant at four times the fins and current (`cells/phbufq.sp`), the even taps' capacitors 65 to 37.1 fF for their extra gate load (`cells/ring.sp`); three attempts recorded (the note on the quadrature's mismatch spread) | `quad` bench at every corner; the one-sigma shares of each buffer device at tt and ss_hot in the note | answered: row quadrature met at every corner in the CI run of this change (the README's table: 2.20, 2.50, 2.45, 1.98, 1.89 degrees worst of 16 seeds; ss_cold 0.004 degree inside), after development runs with the bias line still settling read 2.33 to 2.67 (the note on the ring group's decks and the bias line); three attempts and each device's one-sigma share at tt and ss_hot in the note on the quadrature's mismatch spread. Open: the tail follows the bias's V/Rc, -22 % at ss_hot and +39 % at ff_hot (`phbuf-tail-corner`), and the eight buffers draw 3.31 mW at tt (`phbuf-power`) |
| R25 the reach slot drags the filter and cannot fail from the inner side | not built (the next change: vf's divider kept at VDD/2 in `vhold`; the slot only from the outer side) | the model's cold start at ff_hot, N = 9; the `logic` bench's case of a slot skipped | not built yet (`reach-close`, `reach-slot-side`, `band-ss_cold`) |

## Second review of the plan (cases read from the plan, nothing simulated by that review)

| case | held for the plan? | what answers it | state |
|---|---|---|---|
| S1 the reach check rejects legal frequencies that the range rows pass: the range rows measure at 0.20 and 0.50 V at every corner, while the reach taps scale with VDD (0.452 V at ss, 0.228 V at ff) | yes: with the plan's numbers, a ring that passes range_high by 10 % can count 30 or 31 at the upper tap at ss for N = 13, and one that passes range_low exactly counts 34 at the lower tap at ff for N = 8 | the ring must reach 3.25 GHz at 0.68*VDD and 2.0 GHz at 0.31*VDD with one count of 32 to spare at every corner: project rows `reach_tap_high` (band 7 at 0.68*VDD >= 3.36 GHz, N = 13 counts 33) and `reach_tap_low` (band 0 at 0.31*VDD <= 1.93 GHz, N = 8 counts 31) on the `ring` bench; start-up with N = 8 and N = 13 at every corner fit in the logic bench | answered: ring rows built; the `logic` bench starts up with N = 8 and N = 13 (and 9 to 12) at every corner's fit and locks |
| S2 after a cycle slip the lock window needs 1024 cycles of its own, so an acquisition time-out under about 2048 cycles can fire on a loop that is settling | yes | the controller's acquisition time-out of at least 2048 cycles (architecture, Controller), with the logic bench's case of slips before lock | answered: the controller's acquisition time-out is 4096 cycles (`rtl/seq.sv`); the `logic` bench's case slips (the count difference moves by 5 before lock) locks with no `lock_fail`, and a time-out at 1024 cycles, tried on a copy, failed 41 cases |

## Review of the repairs (R12 to R19), held on this change before it landed

One fresh reading of the whole change (cells, benches, model, fit, loop decks, signoff
configuration, pending list, docs), hunting up to five serious faults. It read the files named in
each finding and ran pytest and the model on the committed fits; it ran no ngspice deck and no
bench. The figures it quotes are the cells' headers, the notes and the committed fits.

| finding | state |
|---|---|
| F1 the gate's power-up (first 40 ns: 1.28 VDD, 421 mV of forward bias) is outside the gate rows' window, and the rows judge gate, drain and source pairs only: the boosted NMOS gates stand up to 1.95 VDD over their body (vss), the boosted n+ diffusions 1.8 VDD over the substrate | listed: `cbtg-power-up`, `cbtg-body-voltage` (the circuit change, a power-on reset of the refresh clock with the plates precharged, is not made) |
| F2 the pending list, README and review table still held the first loop's state: rows of benches now built stood pending as "not built", so a miss would print OPEN, not a failure | mended: the pending list rewritten from what is built (rows of the model, cbtg and loop benches left it), README results from the CI run, R12 to R19 in this table |
| F3 off tt, `model_agreement` compares the model with the settling run, whose ring and divider are the model's own fit; and the ten-cycle run, "started in lock", never judged its start | mended in part: the ten-cycle run's start is now a project row (`cycles_start`, within 0.1 % of 3.0 GHz at the fitted lock voltage, the preset set on the model's vreg); the agreement's scope off tt is the two-run form's by the plan, stated in the README and listed (`model-agreement-start`); the settling deck's divider has no delay (the model's 55 ps adds about 0.1 degree at the crossover), not added |
| F4 the start that the bench picks (the phase step that the model settles soonest from) pre-pays the frequency correction and excites neither R17's undershoot nor the doublet's tail | listed: `model-agreement-start` (a start of the other sign settles past 320 ns in the model: a whole-loop run of over an hour at tt) |
| F5 C2's node is 8 to 21 mV from the hold voltage at the close, and the committed ss_hot fit lacked that residue, so its cold start ran on C2 at vf | mended: `hold.vz_err_close` is required by the model's check and the fit; the five fits were made again (ss_hot's cold start 1.67 -> 1.82 us); the hold on C2's node itself stays listed (`vhold-vf`) |
| also seen: the ring's phase noise near the thermal bound (FOM about 164 dB); the phase buffers' own noise left out of the jitter; ring bench windows 0.4 to 1 % low after a band switch; the spur off tt from ten cycles started 30 ps out; vreg floating to 0.53 V with the ring stopped | not mended: the ring's noise chain has its tests against known answers (tests/test_ringnoise.py) but no cross-check on a known ring; the buffers' noise, the windows and the spur are stated in the README and the notes; the floating vreg joins `ldo-clamp` |

Found while building this change, not by the review (each with its note): the pump gave no UP
current for some 40 ns after the close (the note on the pump's enable: now enabled with the
bias), and the loop runs' preset did not hold through the first nanoseconds of `uic` (the note
on the loop runs' start: now held until the enable).

## Review of the loop's start (the top-level offset and the alignment), held on this change

One reading of the change that made the whole loop's start the planned one (the top-level ring's
offset in the fits, the reference held high through the alignment, the start read over four
divider periods, the ten-cycle run's 100 ps step, the whole loop's longer margin, the numerics
carried between runs, `cycles_start` at 300 ppm), hunting up to five serious faults. It read the
changed code, the notes and the design documents, read the waveforms that the change's own runs
left in `build/` with Python, ran the model on the committed fits and the touched tests; it ran
no ngspice deck.

| finding | state |
|---|---|
| G1 the new reference's first fall (half a period before t_r1, 0.1 ns before the enable) is only the third swap of the gate's refresh since power-on, and drew 2.4 to 4.0 fC from the filter at the enable in the ratio runs, 1,500 times the fitted enable charge: the start-up draw had moved from the gap into the closed loop's first cycle, and the reasons given for the 100 ps step and the 50 ns margin rested on it | mended: six swaps under the preset's hold (T_A 28 ns in the aligned runs, the settling run's first edge at 32 ns; the same draw had stood 0.1 ns before the settling run's enable too); every run prints `*_q_start_fc`, the charge around the enable beyond the fitted one (settling runs 0.16 to 0.24 fC, which now agree with the model within 1.4 to 3.3 %); the two comments corrected; the check stays information, not a row (the note on the loop decks' reference gap) |
| G2 the committed ff_cold ratio came from the old deck, and nothing records which deck measured a ratio | mended: the five ratios measured again with the final deck (`tools/fits.py --top-only`); a stale ratio fails `cycles_start` (300 ppm); the deck's identity is not stored beside it |
| G3 no row bounds how far the top-level ring is from the fitted one any longer: `make fits` folds any top-level fault into `top_ratio`, and the note's "same preset" reason was wrong (the ten-cycle preset is about 1 mV of vc above the ratio run's) | mended: `top_offset_ppm` (the offset read afresh at the ten-cycle start) with the project row `top_offset` at the old 5,000 ppm; the note corrected |
| G4 an aligned run could end before its step plus run length without failing: t_stop was sized for a nominal divider period, the guard allows two reference periods | mended: t_stop sized from the guard, and the bench fails a run that ends before t_r1 + run_after |
| G5 the ratio's measurement and the numerics carried between runs had no tests | mended: `tests/test_pllstart.py` (a known divider period in both signs, a ratio out of range, the numerics per corner) |

## Review of the CI-time change, held on this change

One reading of the change that cut CI's time (R19: the loop's two runs side by side, ff_cold's
numerics, the one-period alignment, the whole loop's 20 ns margin, the cbtg bench's runs side
by side, the model bench's early runs on the committed fit's point, the ring bench's start-up
preset), hunting up to five serious faults. It read the whole diff, the touched files, the notes,
the design documents and the earlier CI runs' folders, ran pytest and a Python re-judgement of
the last CI run's whole loop cut at 0 to 50 ns past the model's window; it ran no ngspice deck.

| finding | state |
|---|---|
| H1 the top-level ring's offset is very likely numerical (0.2 % at the four corners at the default step control, a ratio of 0.99989 at ff_cold at chgtol 1e-16 with the same band and code as ff_hot and about its vreg; trtol 14 moved ff_cold the same way), and neither `cycles_start` nor `top_offset` can see an offset that `make fits` and the bench share: the note's "held either way" was wrong; `START_TRY` fixes ff_cold at other numerics than the other corners | the claim corrected (note on the loop decks' cost); the short ratio deck run at tt at chgtol 1e-16: 0.999071 against 0.997962 at the defaults, so about half of tt's offset is the step control; listed: the loop decks at chgtol 1e-16 everywhere, or a control between (`top-offset-numerics`) |
| H2 the ring bench's start-up preset: the regulator's two start-up pulses now end only in the regulator-alone preset deck, not with the ring as its load (R7's run covers the ring to 35 to 43 ns); the settled-vreg test compares 4 ns chunks at the 0.5 mV set for 8 ns chunks and starts from the preset's own vreg; the +0.12 % rise after a preset is not traced; before/after compared at tt and ss_cold only | listed (`ring-preset`); the other three corners were run since with the preset and compared (frequencies within 0.4 %, Kvco 0.6 to 1.4 % lower, reach margins within 0.4 mV: the note on the ring bench's CI time) |
| H3 the CI-time note compared times taken under different loads (cbtg 571 s in CI against 327 s beside other runs; the side-by-side runs can save at most the Ron run's 107 s); the added threads (model up to 3 runs, cbtg and loop 2) are invisible to signoff's one-core-per-job pool, so its first wave is 14 runs on 8 cores | mended in the note: each row says what it can give, and the CI run's wall times stand beside them; the oversubscription is stated (the README's wall-time table) |
| H4 the cbtg bench's cold start takes the regulator's input from its own short run, the pole figures from the Ron run's, and the two are not compared | listed (`cbtg-cin-two-measures`) |
| H5 `mirquad/fit.py`: `ring_pn_point` in the details records the fresh point where the phase noise ran at the committed one; the early phase noise's tolerance was stated as 0.25, 0.21 and 0.5 %; an early pump run beside a fresh rerun makes four runs at once | the tolerance's text made one (the aim 0.5 %, measured 0.21 % at most for the ring's share); listed: the details' point and the fourth run (`fit-early-details`) |

## Review of the controller, quadrature, divider and wires change, held on this change

One reading of the change that added the controller (`rtl/`), its `logic` bench around the plant,
the `quad`, `divider` and `wires` benches and the wires report's generator, hunting up to five
serious faults. It read the whole diff, the design documents and the new notes, ran pytest on the
new tests, the logic bench (as committed, and on a copy whose plant keeps vf's divider at VDD/2),
Verilator, Yosys and a short plant script of the filter voltages at the close; it ran no ngspice
deck and none of the ngspice benches.

| finding | state |
|---|---|
| K1 a lost reference was not flagged while it was gone: every flop but the divider counter is clocked by refclk, so `locked` stayed 1 through an outage (the PFD holds DN, vc runs down), and the case lost_ref checked only after the return | mended: a reference-activity check in the divider's domain (`rtl/refmon.sv`: refclk/2 through a two-flop synchroniser, 16 divider periods with no change -> ref_lost); the `locked` pin is the sequencer's lock and not ref_lost, and ref_lost brought back through a synchroniser is a loss of lock; lost_ref now checks the pin during the outage (it falls 23 divider periods after the stop; lock_lost 3 cycles after the return; relock) (the note on the lost reference). Not covered: a loss during the search |
| K2 the reach check leaves the filter at the window-edge tap: the vhold cell moves vf's divider as well as vc's with hsel, so C2 follows the tap for the reach slot and the loop closes one cycle after hsel returns (C2 about +67 mV from v_hold at band 7, ss; -114 mV at band 0, ff); the model's cold start does not carry it and its docstring said the reverse | listed (`reach-close`): the fix, vf's divider kept at VDD/2 in the vhold cell, is a cell change not made here; the model's docstring corrected. On a copy of the plant with that fix the eight reach-path starts settled sooner (ss_cold N = 12: 344 -> 159 cycles) |
| K3 the wires report's range-high move compares two procedures: the ring bench reads 3.5 ns after a 75 mV step, the wires bench 12 ns after a 0.30 V step (0.06 to 0.7 % apart at single loads), so the move at ff holds the procedure's gap | mended in part: the report states the gap and the moves that the wires bench's own procedure gave at single loads in development runs (range high -0.57 to -0.77 %); listed (`wires-range-procedure`): the bench does not run its single-load point |
| K4 the hold was on in IDLE and in reset: about 0.6 mA in the vhold cell's dividers with the PLL off | mended: hold 0 in reset and IDLE, 1 from POWERUP on (`rtl/seq.sv`); the logic bench's reset values expect it; every start case still locks (the note on the hold in IDLE) |
| K5 the CI-time claims were stale: four benches were added (quad, wires, divider, logic) and the divider bench has no share in the plan | mended: `ci-time` and R19 carry this change's CI run; listed (`divider-share`) |
| also seen | listed: `status-w1c` (STATUS's write-1-to-clear refuses a write-back of the whole register), `band-ss_cold` (the search at ss_cold for N = 12 may end in band 6 or 7); the end-of-window check catches a steady error of 1/1024 or more, so a loop 0.09 % off reads locked in some windows (R8 asks 0.1 %); the falling-edge first flop of the count's synchroniser leaves half a period for metastability, which the flow must constrain; the quad and wires benches take their operating point from the committed fits, as the loop bench does (row fits_current holds them to each fresh fit); the reach cases use a ring 2.2 and 0.5 times off, not one count past the tap |

## Review of the flow, corrector and datasheet change, held on this change

One reading of the change that added the controller's flow bench and its layout fault, the widened
corrector and the rebuilt detector, the detector's decision module, the trim rule, the `dcc` bench
and its circuit fault, and the datasheet generator, hunting up to five serious faults. It read the
diff, the design documents and the new notes, ran pytest on the new tests and its own short
ngspice runs of the bench's chains, a phase buffer with the corrector's load, and the detector
with its clock stopped (about 6 CPU-minutes, one run at a time); it ran no signoff run, no whole
bench, no fault and no OpenROAD run.

| finding | state |
|---|---|
| L1 the corrector's reach is an RC delay fixed in picoseconds, so its reach in duty shrinks as the period grows: at 2.0 to 2.5 GHz at ff_cold and ff_hot its end codes miss 50 % for a 44 or 56 % input (48.29 and 50.96 % at 2.0 GHz, ff_cold, worst of seeds 1 to 8), and the `dcc` bench runs 3.0 GHz only | listed (`dcc-range-frequency`); the datasheet states the trim at 3.0 GHz only. The mend (a coarse range bit set from nsel, or legs whose reach tracks the period) is a corrector redesign not made here |
| L2 the bench's source is an ideal clock through a kit BUFx2, not the IP's path: the 225-degree phase buffer gives 45.2 to 47.7 % from ideal 50 % taps, so -6 % at the taps reaches the corrector as about 41 %, which the worst seed trims only to 47.4 % at ff (3.0 GHz) | listed (`dcc-bench-source`), with the datasheet's statement; the buffer's systematic duty goes with the phase buffers' biased rebuild (R24) |
| L3 the rebuilt detector's preamplifier has a resistor tail and no enable: 6.8 uA at tt and 9.7 uA at ff_hot with the clock stopped (0.03 and 0.5 before), against R23's 10 uA for the whole IP with en low | mended in the off-state change: an en switch in series with the tail (0.068 uA at tt with the IP off; offset sigma 3.43 / 3.83 / 3.15 mV at tt / ss_hot / ff_cold, unchanged) |
| L4 the bench's chains were measured after two periods from all nodes at 0, settled at tt but not at ss: at ss_hot the duty moved 0.14 to 0.19 % with eight, so the figure understated the residue; and the decisions are taken on the bench's chain with a stand-in of the detector's input as load (+0.09 % of mean at ss_hot against the detector's own chain) | mended in part: six settling periods (the bench at ss_hot: 0.3220 after two, 0.3710 after six, 0.3710 after ten; the note on the bench's chains); the load's stand-in is the detector's complement inverter at its size (N/P 6/8) with the chopper's diffusions as 0.3 fF, its remaining +0.09 % of mean not mended |
| L5 the committed datasheet was a partial one from a logic-only run, every analog row "not in this run" and the flow and duty rows "not built yet"; the README's table had no duty or flow rows | mended: the datasheet generated from the CI run of this change, and the README's table given the duty and flow rows with their run |
| also seen | the detector's threshold is bisected on the first comparator clock from reset (the 24-clock check ran at tt without mismatch only); the flow report logs max-slew and max-capacitance violators without counting them (none in the runs); the Icarus test of the trim rule compared final codes and flags, not the trial sequence (mended: it compares each pass's seven trial codes in order as well) |

## Review of the off-state and biased-buffer change, held on this change

One reading of the change that gave the gate its off state on `gate_en`, the phase buffers their
enable and tail bias with the quadrature buffers at four times, the detector and the divider
their enables, and the loop bench its off-current run; it read the diff, the design documents,
the cells' headers and the notes, and ran its own short decks of the gate and its clock (17
ngspice runs of 30 to 110 s, one at a time, mostly tt, also ss_cold and ff_hot; the gate closed
and refreshing on an ideal vf, then the controller's stop or relock edge), a .op of the bias line
with all eight tails, and pytest on the gate's and the off current's tests; it ran no bench, no
signoff run and no fault. Nothing was mended after it: each finding needs a change to the gate's
cell, the controller or the off-current run, and then the benches and CI again.

| finding | state |
|---|---|
| M1 the gate's park does not work when gate_en falls, which it does at every stop (CTRL.start = 0 takes any state to IDLE at one edge: gate_en, close and cp_en fall together with the hold off and vf at the lock voltage, where C2 holds it) and at every relock: the park's level shifter (NXD, NXP, NYN) cannot flip with only VDD - vf of drive while NXP stays on, so x and gni hang near vf + VDD. The review's runs (gate decks on an ideal vf, schematic): a stop at vf 0.50 V leaves NXQA's p+ drain 204 mV forward over gni's well for 52 ns at tt and 281 mV for 303 ns at ss_cold; at vf 0.35 V 1.26 VDD on NPK, at 0.20 V 1.42 VDD on NGP2 (gate, drain and source pairs, no body rule); a relock at vf 0.35 V 1.15 VDD on NXP and 143 mV. The bench's order has no fall of gate_en, so rows gate_stress and gate_junctions do not see it | listed (`cbtg-gen-fall`): the mend is the stop through OPEN in the controller (the loop opened onto the hold until vf is at VDD/2, then gate_en low), a shifter that flips without fighting NXP, and a fall of gate_en in the bench's order at vf 0.2, 0.35 and 0.5 V; not built |
| M2 after a stop the parked gate draws 2.6 to 12 uA at tt and up to 17.4 uA at ff_hot from vdd (NGP1/NGP2, NSPA/NSPB with their gates at pbn = vf, NLVA/NLVB), gp parked at 0.43 to 0.66 V rather than VDD: IDLE after a stop is over the 10 uA of R23 at tt from the gate alone (the review's runs, steady 100 ns after the fall) | listed (`cbtg-park-current`): pbn, and with it the P connect switches' gates, at VDD while gen is low (the variant that the gate's note tried for stress); not built |
| M3 the off-current run starts from every node at 0 with vf at 0, which hides M2's path (the gate 0.014 uA there) and the divider's stopped state differs from its power-up state (the note on the divider's stopped state); the refresh clock's 0.9 to 1.0 uA in it is switching current from the reference, not leakage | listed (`ioff-start-state`): the row ioff and R23's entry hold for the off state reached from power-up only; the run from a stop (the locked preset, then the controller's stop edge) and the reference gated by gen in the refresh clock are not built |
| M4 the body rule's channel threshold (mirquad/gate.py, 0.06 V past the nearer of source and drain) counts deep-subthreshold devices as having a channel (about 5 nA a fin): at 0.15 V or 0.25 V the closed gate reads 1.29 to 1.73 VDD gate to body where 0.06 V gives 1.18 to 1.58 | listed (`gate-body-threshold`): the rows fail either way; a threshold from the device's threshold voltage (0.2 to 0.25 V) is the reading the rule asks for, not changed in this change |
| M5 in LOST the controller keeps the gate closed and refreshing (close, cp_en and gate_en high until a new start) while vf is free: the refresh's window (0.15 to 0.55 V) is held only when it starts; at vf 0.03 V the P connect switches stand 1.16 VDD gate to drain every cycle (the review's runs, tt) | listed (`ctrl-lost-window`): LOST to open the loop onto the hold as FAIL does, with a logic case; not built |
| M6 gate_en reaches cbtg_clk's output gates and the park with no synchronisation to the refresh state q, which toggles on ref's edges; the flow's SDC times it as a level with 2000 ps of output delay on the 4000 ps refclk, so gen's edge may meet q's toggle and cut a runt refresh swap (a second review, of the last session's CI repairs, reading the cells, rtl/seq.sv and the SDC; not run) | listed (`cbtg-gen-sync`): gen sampled on the opposite ref phase in cbtg_clk, or a constraint against q's edge, is not built |
| M7 the third round's lead (NSPA/NSPB wells on fz) fails its premise while parked: lpa/lpb and gp sit near VDD while fz follows the lagging gni (the same review) | listed: the note on the gate's off state says so; the lead needs a switched well (rows gate_stress, gate_junctions) |
| also seen | the ring group's ideal source on the bias line equals the bias cell's line with all eight tails on it within 5 uV (tt 0.33960 V, ff_hot 0.38129 V); with the reference stopped while closed the boost decays (gni 1.048 to 0.909 V over 1 us) with no stress over 1.01 VDD and no forward bias |

