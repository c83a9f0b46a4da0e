# cbtg: the first gate could not be built, and overstressed its oxide (the design review, R14)

**Seen.** The first cut put the P half's nodes at vf - VDD (-0.15 to -0.585 V) on NMOS n+
diffusions whose bodies sat on those nodes (an isolated p-well), tied PMOS wells to the gate node
gn, which fell to 0 while close was low under capacitor tops at VDD + vf, and let status nodes swing
0 to VDD + vf across single devices: up to 1.3 V (1.8 VDD) between gate and drain of NTOPA/B,
NSIAp/Bp, NRAd/Bd, NSIAn/Bn, NDAd/Bd and NSJAp/Bp. Without junction areas (R15) no simulation showed
it.

**Cause.** The kit draws one well layer and no deep n-well: every NMOS body is the substrate. A
status node that spans 0 to VDD + vf cannot sit on one device, and a PMOS whose well is a node that
falls below its own diffusions forward-biases them.

**Fix.** The cell was rebuilt (its header gives the reasons device by device):
- Every boosted node lives between vf and gni = vf + VDD, which the N half's capacitors keep on
  CRES in every state, close high or low: the switches from a capacitor top to gni and the
  pull-ups of the N switch's gate are PMOS with their wells on gni, the top recharge is an NMOS
  whose gate is kicked to 2 VDD, and the PMOS gates are kicked down from gni by VDD. No node spans
  more than about VDD to anything it meets.
- The P half's gate gp rides on CZ from fz (vf closed, gni open): gp never needs a switch to a
  rail. Its capacitors' bottoms (0 idle, vf - VDD boosted) touch only PMOS p+ (wells at vdd):
  recharge to vss through a gate kicked to -VDD, and the joint to gp through a gate kicked to -VDD
  (weak at low vf, Vsg about vf, but it carries only what leaks).
- close low parks both gates at vf (Vgs = 0) instead of a rail, so gm spans VDD and gp spans VDD.
- The bench checks every device of the netlist, parsed from the cell text: an NMOS body that is
  not vss stops it.
