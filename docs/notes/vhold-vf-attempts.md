# vhold: C2's node at the close, two causes and a bypass of R2 (not adopted yet)

**Seen.** In the fit's hold run (the hold from power-up at VDD/2, the gate open, schematic;
`mirquad.gate.hold_fit_deck`) C2's node is away from VDD/2 at the close (768 ns) by -7.9 mV
(tt), -20.7 (ss_cold), -24.1 (ss_hot), +1.3 (ff_cold) and +0.5 mV (ff_hot); vf by -1.2, -4.7,
-8.1, +2.9 and +2.1 mV. The same deck run on the committed cells here gives these figures to the
0.01 mV.

**Cause.** Two parts, from that deck run on to 1.6 us and from attempt 1 below:
1. C2 lags vf: it charges through R2 (1712 ohm) with the divider's 300 ohm, tau about 200 ns at
   tt and 250 ns at ss, from 0 V at power-up; 768 ns is 3 to 4 tau. At tt C2's node is within
   2 mV of VDD/2 only from 1.05 us.
2. The vf tap itself is off VDD/2 at the slow corners: where C2 has settled (attempt 1's run
   at 1 us) vf and C2's node sit at -4.9 mV at ss_hot and -1.8 mV at ss_cold. The switches
   are 26 % of each divider leg, and the PMOS and NMOS on-resistances part over corners.
A longer precharge alone (attempt 0, no circuit change) therefore needs about 1.3 us at ss and
still leaves ss_hot 5 mV off.

**Attempts** (copies: lf with C2's node as a port, vhold with the new devices; the fit's hold
run on them, schematic):
1. A bypass of R2 while held: a transmission gate from vf to C2's node in vhold (slvt, 24 N and
   32 P fins, gates from hold through two inverters), so C1 + C2 charge with the divider alone.
   Released, it sits across R2 only, so its leakage is a conductance beside R2, not a current
   into the filter. C2's node at the close: -0.03 mV (tt), -1.8 (ss_cold), -4.9 mV (ss_hot):
   the lag is gone, the tap offset is left. Within 2 mV of its end value from 260 ns (tt) and
   370 ns (ss_hot).
2. Attempt 1 plus the vf VDD/2 divider's switches at 10 % of the leg instead of 26 % (the share
   vc's divider has): P stack 2 x 293 fins, N stack 2 x 209 fins (rvt, 8.78 and 6.26 kohm a fin
   at full gate drive, 30 ohm a device), leg resistors 540 ohm. C2's node at the close:

   | corner | committed | attempt 2 | after the release (800 ns) |
   |---|---|---|---|
   | tt | -7.9 mV | +0.2 mV | +0.9 mV |
   | ss_cold | -20.7 | -0.4 | |
   | ss_hot | -24.1 | -1.6 | -1.0 |
   | ff_cold | +1.3 | +1.4 | |
   | ff_hot | +0.5 | +1.1 | |

   vf at the first count (160 ns) improves with it (tt -24.4 -> -8.5 mV, ss_hot -34.8 -> -21.7,
   ff -15 to -17 -> -1.0 to -1.6 mV). The release (hold falling at 768 ns, the same deck run on)
   kicks vf by +14 to +16 mV for a few ns (the larger switches' and the bypass's charge); it
   spreads onto C2 and moves C2's node by +0.6 mV; vc (the gate still open) ends 1 mV further
   up than with the committed cell (+2.0 against +1.0 mV at tt). Released leakage into vf,
   vf = vz = vc = 0.15 to 0.55 V (op of the copy beside the committed cell): at most 3.6 nA at
   ff_hot (committed 2.4) and 9.2 nA at ss_hot, 0.55 V (committed 6.2); into C2's node under
   0.1 nA; vc unchanged.
   The divider's current while held is unchanged (same 1.2 kohm).

**Recommended:** attempt 2 (codes 01 and 10 would get the same 10 % rule). In the fit: the hold's
residues vz_err_close and vf_err_close fall to within 2 mV at every corner (vf_err_first too, at
ff), so the cold start's acquisition starts from the hold voltage; nothing in the loop's
small-signal fit moves (R2, C2, C1 and C3 unchanged; the bypass is off when released).

**Adopting it needs** a port on lf (C2's node) and on vhold, their instances in the top level and
the benches that place them (the cbtg bench's decks, `benches/dev/vhold_tb.sp`), the hold bench
rerun, the refit of all five corners (`make fits`) and the loop's reruns.
