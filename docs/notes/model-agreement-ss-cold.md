# Model against the settling run: 23.8 % at ss_cold

**Seen.** In the CI run the settling run of the two-run form (pllcore on transistors, the ring
and divider fitted) agreed with the model within 7.1 % at ff_hot and 14.2 % at ss_hot, but by
23.8 % of the 100 ps step at ss_cold (row model_agreement, 20 %): after the enable the
transistors' error first grew, from 102 to 109 ps over two cycles, while the model's fell, and it
stayed some 20 ps above the model's for the first 40 ns; both settle (the run locks).

**Cause (found so far).** Once the preset's hold lets go of vf and vc (2 ns before the enable), vf
falls 0.5 to 0.7 mV below C2's node within one reference cycle, at the gate's refresh, and stays
there for tens of ns: the gate and its clock draw charge from vf (about 0.35 uA at first, the
gate bench's figure), which the preset's hold had been supplying. The model, started with vf,
vc and C2 at one voltage and no such current, does not see the drop: the transistors start some
1,400 ppm slower than the start frequency read at the enable.

**Tried.**
1. The CI run's form (hold released 2 ns before the enable): 23.8 % at ss_cold.
2. The hold released 10 ns before the enable, so that vf had taken its drop when the start was
   read: 45.4 % at ss_cold, 22.0 % at tt; vc drifted on after the release and the start error grew
   from -600 to -2,260 ppm at ss_cold (scratch settling runs, schematic).
3. The model started from the transistors' own vz, vf, vc and vreg at the enable (on the runs of
   1 and 2): 41.2 % and 24.1 % at ss_cold. Without the gate's charge draw in the model, starting it
   from the drooped state only moves the gap.

**Left.** The gate's average current from vf, as the loop sees it after a close, belongs in the
fit (a gate parameter measured over refresh cycles) and in the model's filter; or the gate's draw
must come down. The row stays pending at ss_cold with its best figure, 23.8 %.

**Found.** The "draw" was the refresh's start-up, not a steady current of the gate. The
settling deck's reference ran from 4 ns, so its third fall (a swap of the gate's bootstrap
capacitors) came 0.1 ns before the enable, and the first few swaps of each capacitor draw 1 to
3 fC from vf where later ones draw about 0.1 fC (the note on the loop decks' reference gap).
With the first reference edge at 32 ns instead of 16 (six swaps under the preset's hold), the
settling runs at the five corners agree with the model within 1.4 to 3.3 % of the step
(settle_err_pct: tt 1.9, ss_cold 3.1, ss_hot 3.3, ff_cold 1.4, ff_hot 3.0; scratch runs of
benches/pll.py's settle_run on the committed fits, schematic), each locked, with 0.16 to 0.24 fC
on the filter around the enable beyond the fitted enable charge (settle_q_start_fc). The row
left the pending list.
