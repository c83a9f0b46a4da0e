# ldo: with no load vreg rose to VDD

Seen: with the ring load removed (no current from vreg) vreg sat at 0.69997 V at tt with vc at
VDD/2 (dev deck, IQ line).

Cause: stage 2 drives the pass gate up through a PMOS into an 8 kOhm resistor; to shut the 500-fin
lvt pass to below its leakage the gate must come within ~0.1 V of VDD, where stage 2 runs out of
drain voltage. The loop saturates and vreg floats up on the pass leakage.

Fix: a 16 kOhm bleeder on vreg (25 uA) keeps the pass at a current stage 2 can hold.

Still open: at ss_hot and ff_hot the pass leaks more than the bleeder takes; with no load at all
vreg floats to 0.528 V (ss_hot) and 0.531 V (ff_hot) at vc = VDD/2 (dev deck, IQ line). At the
0.1 mA level it is on the law. The ring draws at least that whenever it runs.
