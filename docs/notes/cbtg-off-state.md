# Bootstrapped gate: the off state, the supply ramp and the body terminal (R20)

**Seen.** With the hold off in reset and IDLE, vf sank to 0 and the P half's boosted plates put
1.33 VDD on NSPA/NSPB for as long as the PLL was off; a 1 ns supply ramp forward-biased NSWB's p+
drain by 391 mV (gni came up only through NGNI, VDD - Vt); the gate's rows read the run from
40 ns on and left gate to body out (the design review, R20).

**Cause.** The bootstrap domain had no off state: the refresh clock ran whenever the reference
did, the kicks and plates kept whatever charge the last cycle left, and gni had a threshold's
drop to vdd. Three more came out of the work below:
- a PMOS that turns on from vdd into gni's well is weak through the first 0.4 ns of a 1 ns ramp
  (vdd under 0.3 V): gni lags vdd and the PMOS's own p+ source is forward-biased;
- when the refresh starts, gni is at VDD (its park) and the first boosted top, at VDD + vf,
  stands over gni (its p+ in gni's well) until its make;
- by R20's rule (gate to body counts where the device has no channel) the P half's connect
  switches NSPA/NSPB, whose source and drain sit at vf - VDD and whose well is vdd, count their
  gate against the well whenever they are off with their gate near the channel: up to
  2 VDD - vf, at each break and closed wherever the connect kick leaves them under the
  channel's threshold (0.03 V of overdrive on NSPB late in a cycle at tt).

**Fix.** A new input gen (the controller's gate_en) on cbtg and cbtg_clk (cells' headers):
- gen low: cbtg_clk holds pa = pb = 0; cbtg forces every phase idle (no recharge kick, no boost,
  no connect kick, plates on their rails), a level shifter in gni's domain (swing vf to gni)
  turns on PMOS that park gni on vdd and the N tops, qa/qb, ka/kb and fz on gni without a
  threshold's drop; gp is parked at VDD (MP off at any vf), pk at VDD (its park off).
- gen rising turns the park off at once and releases the phases about 1 ns later; for the first
  reference cycles (an RC of 1 Mohm and 40 fF, about 28 ns) each N capacitor boosts only while it
  is connected, so gni climbs to VDD + vf without a top standing over it.
- 2 fF on the level shifter's two nodes: without them the 1 ns run stopped with "timestep too
  small" at the park's release (82.37 ns at tt) and went on only at the finer numerics.
- The body rule is in mirquad.gate.terminal_stress: a channel where the gate stands 0.06 V or
  more beyond the nearer of source and drain (a decade over the cards' off current, own dc
  sweeps); otherwise |Vgb| counts as a pair.

Tried and left out (tt, 1 ns ramp, short runs; Ron runs of the gate closed at eight levels):
- 60 fF from gni to vdd: the ramp's forward bias fell to about 0 but the cycle's Ron spread rose
  from 1.83 to 3.94 % (gni no longer follows vf between refreshes); 20 fF: 107 mV on the ramp.
- CRES's plate on a node at VDD while parked and at vf while running (through a transmission
  gate): 79 to 81 mV on the ramp, but 132 to 161 mV when gen rises (CRES's plate falls with gni)
  and a Ron spread of 2.6 to 3.4 %.
- The reach slot in the last band's place (448 to 608 ns from POWERUP's start): vf stood 17 mV
  over vc at the close and the current through the gate reversed in the first cycle after it;
  the bench puts the slot at 288 to 448 ns.

**Check.** `signoff sim signoff/mirquad.toml cbtg` at each corner (benches/cbtg.py; schematic).
At tt: Ron 1.92 % over the cycle and the levels (1.81 % before), mean 637.6 ohm, pole 164.4 to
167.6 MHz; over the 1 ns ramp's whole run the worst gate, drain and source pair is 1.06 VDD from
0 to gen's rise (the off state; 1.33 VDD before), 1.16 VDD after it (NLVB, the P half's first
recharge with its plate parked near VDD) and 1.06 VDD closed; with the body counted, 1.54 VDD
(NSPB) on the 1 ns run and 1.74 VDD (NSPA, vf 0.15 V) in the Ron run. Forward bias: 187 mV on the
1 ns ramp (NPGN's source, 0.34 ns), 130 mV when gen rises (NXTA's drain, the first boost and
make), 49 mV closed. vf enters 0.15 to 0.55 V 0.69 ns after POWERUP's start (T_GATE is 64 ns).
Over the five corners (the header of cells/cbtg.sp has each): stress 1.69 to 1.85 VDD (NSPA/NSPB
gate to well; 1.53 to 1.55 VDD on the 1 ns run, 1.13 to 1.31 VDD on the 1 us run), forward bias
151 to 218 mV on the 1 ns run and 114 to 152 mV on the 1 us run (35 to 60 mV in the Ron run's
windows: xclk's genb coupled below vss at a ref edge), Ron spread 1.66 to 2.85 %, poles 110.0 to
229.7 MHz, vf into its window 0.47 to 1.06 ns after POWERUP's start, wall 242 to 722 s (CPU 348
to 952 s) a corner. Not met: gate_stress and gate_junctions.
