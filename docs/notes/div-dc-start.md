# div: no DC operating point at some corners

**Symptom.** Decks with the divider stopped at the operating point ("timestep too small", node
voltages NaN). At first only with the input clock low; after the change to rvt devices and keepers,
one div23 cell alone had no operating point at ss_cold (clock high or low) and at ff_cold and
ff_hot (clock high), while tt and ss_hot solved. A kit inverter alone solved at every corner.

**Cause.** In DC a TSPC cell has nodes that only off devices touch: the first-stage node x while
ck = 1, the third-stage output z while ck = 0 (before keepers), and the inner nodes of the
three-high pull-up stacks. Their voltage is set by leakage alone, which at the cold corners and
with rvt devices is a few fA, and Q1 loops back through FF1's first stage. Newton, gmin stepping
and source stepping all fail. The keepers make z static but the stack nodes and x stay
leakage-held.

**Fix.** The benches start the transient from zero (`uic`) and leave the first output periods out
of the checks: with the node capacitances in the matrix the first step is well posed, and the
divider powers up into a legal state (the 2/3 state machine has no lock-up state: Q1 = 1 and
M = 1 together goes to Q1 = 0 on the next edge). A deck that holds the divider (the top level)
needs the same start: `.nodeset` on every z1 and zm of the chain was tried at ss_cold and did not
give an operating point. No device was added to the cell to make DC solvable.
