# Loop decks: the alignment's reference gap moved vf, and one divider period misread the start

**Seen.** With the top-level offset carried in the fit (the note on the whole loop's start), the
whole loop at tt started at a measured -714 ppm (planned -600) with a +100 ps step, and its
199 ns run still ended unsettled: the error sat 17 ps below the model's from 60 ns on and came
back on a slow tail (drift 3.4 ps over the last ten cycles, limit 2); agreement 22.1 %
(`signoff sim ... loop --corner tt`, schematic). Its divider periods before the enable read
-390, +28, -713, -272 and -102 ppm while vc climbed back 0.3 mV.

**Cause.** Two, both in the deck, not the loop.
- The old reference fell at 11 ns, half a period after its last edge, and then stayed low for
  the 14 ns of the alignment. The refresh clock swaps the gate's bootstrap capacitors at each
  fall of ref; that swap drew about 2.7 fC from vf in the same 0.5 ns in which the preset's hold
  let go (11.0 to 11.5 ns), so nothing gave it back: vf fell 0.6 mV in 0.4 ns and came back
  through R2 with a time constant of about 6 ns, through the very periods that read the start.
  A 20 ns run of the same deck with the reference held high after its last edge: vf and vc
  stayed within 1 uV of the preset after the release (the same run with the old reference: -0.6
  mV). Holding the internal nodes of the pump, the regulator or the bias block or not made no
  difference (within 15 uV).
- A single divider period reads the ring's frequency only to about +-500 ppm: with vf still,
  successive periods read +392, -624 and +158 ppm. vreg carries the ripple of the duty
  detector's 16 ns clock and of the reference's edges (0.1 mV), which a 4 ns window does not
  average out.

**Fix.** The old reference now stays high after its last edge (no swap in the gap) and the new
one falls half a period before its first edge, as in every cycle after it
(mirquad.loopdeck.ref_points, end_high and start_high); the start is the mean of
ALIGN_PERIODS = 4 divider periods (16 ns, a whole period of the detector's clock), which adds
three periods to each aligned run. The top-level offsets of the fits (`ring.top_ratio`) were
read through the old deck, during the dip: they were measured again with this one.

**Then.** At review, the ratio runs of that deck showed the same draw one swap later: the new
reference's first fall, half a period before t_r1 and 0.1 ns before the enable, took 3.2 fC (tt),
4.0 (ss_cold), 3.6 (ss_hot) and 2.4 fC (ff_hot) from the filter, where the fitted enable charge is
0.002 fC; in the ten-cycle runs of the old deck the swaps after the gap drew 0.9, then 0.6, then
about 0.1 fC each. It is the refresh's start-up: the first few swaps of each bootstrap capacitor
draw charge, later ones about 0.1 fC; the decks had only two or three swaps before the enable
(and the settling run's reference, which runs on, had its third fall 0.1 ns before its enable as
well). Now the aligned runs wait T_A = 28 ns (six swaps under the preset's hold, the ratios
measured again) and the settling run's first edge is at 32 ns (six swaps under the hold); every
run prints `*_q_start_fc`, the charge on the filter from 0.2 ns before the enable to the first
PFD edge less the fitted enable charge (benches/pll.py, start_charge).
