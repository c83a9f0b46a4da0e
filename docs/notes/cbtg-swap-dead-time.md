# cbtg: R3 stepped by up to 13 % at each capacitor swap

**Seen.** First run of the `cbtg_tb` development deck at tt: the mean on-resistance was flat
over vc 0.15 to 0.55 V within 0.02 %, but the worst instant reached +9 % / -3 % of the mean at
every swap (617 ohm mean, 598 to 675 ohm), 12.8 % over all instants and all five voltages,
against the 7 % design target. The excursion grew with vc.

**Cause.** The dead time between pa and pb from `cbtg_clk` (NOR3 plus two inverters) was
about 18 ps. A capacitor coming into use needs about 40 ps at tt to lift its bottom plate from
0 to vf (its status node boots itself through its own inverter). The capacitor going idle
released its top PMOS on time, so gn was handed to a capacitor whose top was still at
VDD + 0.6 vf: charge sharing pulled gn down by about 150 mV for some 20 ps (gp likewise).

**Fix.** `cbtg_clk` feeds pa and pb back to the opposite NOR through two rvt inverters loaded
with 3 fF each, which makes the dead time about 120 ps at tt; during it both capacitors of
each half are boosted and gn, gp hold their charge. The top-plate PMOS (N half) and bottom-plate
NMOS (P half) that connect a capacitor to the gate went from 2 fins to 1, which halves the
status edges' coupling into gn and gp. After the fix, tt: 643 to 666 ohm over every instant and
voltage, 3.5 %; mean flat within 0.02 %.

This concerned the first cut of the gate, rebuilt since for the design review, R14 (the note on
the gate that could not be built).
