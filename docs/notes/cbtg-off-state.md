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

## Second round, on a copy of the cell: the start's boost, genb, and what still stands

Not adopted in this change: neither row passes with it, it moves the closed gate's worst
instants (which the model's fit reads, refitted in this change on the cell without it), and
ss_cold and ff_cold were not run with it. The cell in `cells/` is the first round's.

**Seen.** Five failures stood after the off state (each corner; tt figures): NSPA/NSPB gate to
well at each closed break and in the Ron run at vf 0.15 V (1.54 / 1.74 VDD); gate to drain
1.16 VDD on NLVB at the P half's first recharge after gen; 187 mV on NPGN's p+ source over gni's
well at 0.34 ns of the 1 ns ramp; 130 mV on NXTA's drain (a top) over gni at the first boost and
make after gen; xclk's genb 44 mV below vss at ref edges in the Ron run.

**Cause and fix (on the copy).**
- genb: its one-fin pull-down let the output NORs' coupling at each edge of pa and pb pull it
  below vss. NGBn now has 4 fins: the Ron run's worst junction falls from 44 mV (genb) to
  31 mV (NXKB's drain at 42.3 ns, tt).
- The first make: through the start each N capacitor boosted while connected, but its bottom
  stepped to vf through the transmission gates in tens of ps, and NSWA could not pass the top's
  charge to gni as fast. Through the start (st) the N bottoms' transmission gates now stay off
  (dna = da and not st, its complement dnab) and the bottom rises to vf through three rvt fins
  in series (NSBA1-3, gate sca = st and A connected) over about a nanosecond. The P half boosts
  through da/db as before. tt, short runs (the 1 ns ramp's order to 112 ns after POWERUP's
  start, schematic): 130 mV at 82.47 ns before, 43 mV at 82.55 ns after.

**Tried and left out** (tt, the same short runs unless named; schematic):
- da and db held low through the start for both halves, the weak boost on the N bottoms (two
  rvt fins in series): 72 mV at the first make, and the P tops, left floating off their rails,
  stood 56 mV over vdd (NUVA's drain, 94.47 ns).
- pbn parked at VDD while gen is low (NBN4 with a gate to vf opened by gen), so that NSPA/NSPB
  are off and the parked gp does not hold the P bottoms at VDD: NLVB still 1.156 VDD. The
  bottoms sit at 0.70 V while parked either way: the tops rise with the supply and couple them
  up, and NLVA/NLVB's gates npa/npb, coupled up to 0.675 V by rab/rbb (held at VDD while gen is
  low), are off. At the first recharge the P capacitor holds about 0.35 V, its bottom returns
  to 0.15 to 0.22 V, and the kick takes npb to -0.65 V over it.
- The 1 ns ramp (NPGN): 32 slvt fins for 16: 169 mV. CRES's plate to vf through an NMOS whose
  gate is gni (4 slvt fins), so CRES does not load gni while gni is low: 68 mV at 0.18 ns
  (qa's 130 mV at 0.45 ns went too); with rvt 1-fin transmission gate gated by vdd/vss instead:
  64 mV; with 32 fins for NPGN as well: 55 mV; with 6 fF from gni to vdd as well: 42 mV. In
  the full tt bench the plate's switch moved the closed gate: ron_var 2.35 % (2.16 % with the
  6 fF) against 1.92 %, cycle means unchanged (the switch's resistance sits in the swap's
  charge path through CRES), and the 1 ns run showed 96 to 98 mV on NXQA's drain at 470.3 ns
  (the reach slot's return). A PMOS in vdd's well in series with NPGN's source (gate vss, 16
  slvt fins), with the plate switch: 73 mV at 0.24 ns. Left out: with the switch gone gni again
  lags a 1 ns ramp by the capacitive division ahead of NPGN's conduction (gni at 0.31 of vdd at
  0.05 ns with CRES floating; CRES's 30 fF on vf makes it worse).

**Check.** `signoff sim signoff/mirquad.toml cbtg` at tt and ss_hot with this cell (benches/cbtg.py;
schematic); the other corners were not run again. The closed gate against the cell before:
tt ron_var 1.75 % (1.92), cycle means 0.62 % (0.62), mean 637.6 ohm (637.6), poles 164.5 to
167.4 MHz (164.4 to 167.6), from the means 165.5 to 166.5 MHz (the same); ss_hot 1.93 % (1.99),
1.17 % (1.22), 869.7 ohm (870), 110.0 to 112.2 MHz (the same), 110.6 to 111.9 MHz (110.6 to
112.0). Runs of the Ron deck alone at tt put the change of the worst instants on genb's 4 fins
(1.82 %) and the start's boost (1.75 %); every level's mean is within 0.02 ohm of the cell
before. Stress (1 ns / 1 us / Ron run): tt 1.514 / 1.154 / 1.740 VDD, ss_hot 1.543 / 1.258 /
1.817 VDD (NSPA gate to well; NLVB, NLVA on the 1 us run). Forward bias: tt 187 / 43 / 32 mV,
ss_hot 156 / 47 / 29 mV (NPGN's source in the 1 ns ramp; NXTA's drain at gen's rise, NUVA's
drain on the 1 us run at ss_hot; NXKB/NXKA's drain in the Ron run). Wall 350 and 317 s (CPU 506
and 470 s). Not met: gate_stress and gate_junctions.
At ff_hot (the Ron deck alone and a short 1 ns run, not the bench): ron_var 2.66 % against
2.48 % (genb's 4 fins alone: 2.72 %; the lowest instant 584.4 against 585.6 ohm, every level's
mean within 0.4 ohm), the Ron run's worst junction 37 mV (58 before, genb); at gen's rise 53 mV
on NXTB's drain at 102.2 ns (over 50: B's first make in the start), 130 mV on NPGN in the ramp.
The worst instants move with genb's drive and with the N boost's two added gate delays (dna):
the fit's Ron spread reads them.

## The park's leakage into the loop (found in the CI run of the first cell)

**Seen.** In the CI run of the off-state change the settling run (pllcore on transistors) settled
with a static phase error of 31.9 ps at ss_hot and 21.1 ps at ff_hot (0.9 and -0.6 ps at tt and
ss_cold; 0.9 to 3.3 ps at every corner before the off state): row lock_corners failed at ss_hot
(the lock test's 25 ps) and the model's agreement rose to 30.5 and 26.8 %.

**Cause.** NPGN, the park's 16-fin PMOS from gni to vdd, was slvt. Off while the gate runs (gate
and source at gni), it leaks from gni to vdd, and gni's charge comes back through the boost
capacitors, whose bottoms sit on vf: a DC draw on the filter that the pump must make up with a
static phase error. The gate's Ron deck at ss_hot, vf 0.35 V (the net current from vf and vc over
40 to 120 ns, schematic): 0.25 uA more than the gate before the off state.

**Fix.** NPGN lvt (16 fins): 0.04 to 0.06 uA more than before the off state in the same deck.
Its weaker drive at a low supply leaves gni further behind a 1 ns ramp (row gate_junctions, not
met either way). **Check.** The CI run of this change (README).

## A third round: a lead analysed, not run

Not built; no run was made of it (the session's time went to the CI run). The P half's connect
switches NSPA/NSPB need not have their n-well on vdd: every p+ node they touch (lpa/lpb: 0 idle,
vf - VDD boosted; gp: vf - VDD closed, vf open, VDD parked) stays at or below fz, since gp = fz -
V(CZ) with V(CZ) >= 0 (fz: vf closed, gni = vf + VDD open, gni parked), and fz >= 0 always. With
their wells on fz the off gate near vf - VDD at a break stands about VDD from the well (fz = vf),
and the late-cycle gate 0.06 V short of a channel about VDD + 0.06 V (1.09 VDD at 0.7 V), where
the well on vdd gives 2 VDD - vf. To check first: gp over fz in the 1 ns ramp while fz follows the
lagging gni (the park's NGP1/NGP2 hold gp on vdd), and the open-to-close edge where fz falls
before CZ carries gp down. The first recharge's NLVA/NLVB stress (the P bottoms coupled up while
parked), the ramp's NPGN and the first make are untouched by it.
The lead fails its own premise in the off state (the design review of the session that wrote
it, reading only): parked, lpa/lpb follow their tops to about VDD and NGP1/NGP2 hold gp on vdd,
while fz sits on gni, which trails vdd by 0.15 to 0.28 V through a 1 ns ramp, so those p+ nodes
would stand over a well on fz. It needs the well switched (on vdd while gen is low, on fz while
it is high) or the P bottoms and gp parked at or below fz; the well's capacitance then rides on
fz, which swings by VDD at each open and close.
