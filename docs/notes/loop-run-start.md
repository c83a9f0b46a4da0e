# Loop runs: the preset did not hold through the first nanoseconds

**Seen.** In the settling run at tt, with vf, vc, C2's node and every node of the bias block,
the regulator and the pump preset by `.ic` from their DC operating point, vreg swung from 412 to
380 and 417 mV in the first 8 ns and then sat 1.1 mV below its operating point for some 50 ns
(vreg - vc/2 = 225.5 mV against 226.6 mV), a 0.9 % frequency error at the enable that the model,
started from the operating point, does not have. vc itself jumped 18 mV at the start.

**Cause.** `uic` starts every node that `.ic` does not name at 0, the devices' internal nodes
among them. In the first picoseconds they drag the preset nodes with them: the regulator's enable
inverter glitches, and the off branches of its current switches (xldo.pl, pld_*, tl*) are kicked
above VDD and float there, leaking back over microseconds while they tilt the regulator's
offset. The bootstrapped gate's capacitors, charging from 0, kick vc. A run of the bias block
and the regulator alone from the same presets showed it: vreg 405.1 to 405.9 mV from 12 to 60 ns
against 406.57 mV at the operating point. A full operating point of the settling deck instead
of `uic` fails (gmin and source stepping both fail on the gate's floating nodes).

**Fix.** Every preset node, and vf and vc, is held at its level through 10 ohm (a B-source
conductance, mirquad.loopdeck.hold_lines) until 2 ns before the enable (settling run) or 1 ns
before the alignment (whole and cycles runs), then released over 0.5 ns. The same regulator run
with the hold: vreg at 406.57 mV from 4 ns on, within 10 uV of its operating point. The hold is
the bench's preset, gone before the pump is enabled; it stands in for the microseconds that the
design's own power-up and band search give these blocks.
