# dcc: singular matrix with MOS capacitors on the split node

**Failure.** A trial load of MOS capacitors (gate on the split node, drain, source and bulk tied to
a rail) stopped the ff_cold transient at code 127: "singular matrix: check node ... #t" at the
capacitor devices, then "Transient op failed, timestep too small".

**Cause.** A BSIM-CMG device with drain and source on the same node gives the operating-point
solver a degenerate device at some bias points.

**Fix.** The split-node load is an ideal capacitor (14.5 fF, times cscale) plus the restoring
inverter's gate; no shorted-channel devices.
