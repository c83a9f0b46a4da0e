# div: bench runs stopped at a clock edge with a 2 ps or larger step

**Symptom.** Divider runs at ff_hot (0.5 and 1 GHz input) stopped with "timestep too small"
(timestep 2.5e-24 s) at a breakpoint of the input pulse, blamed on a kit driver's node or a DC
source's branch; at tt a 20 ps maximum step did the same at 1 GHz. The divider was dividing right
up to that instant.

**Cause.** A numerical failure of the run, not of the circuit: with the maximum step at 2 ps or
more, the step control collapses at a source edge. Neither `reltol`, `abstol`/`vntol`, `gmin`,
`rshunt`, `minbreak` nor the gear method removed it.

**Fix.** Maximum step 1 ps in every divider run (the development deck and the range sweeps). It
costs about 1.5 s of CPU per ns of transient for the chain and its drivers.
