# dcc bench: chain decks 30 times slower past three chains

**Failure.** The dcc bench's deck of the corrector chain (kit BUFx2 driver, dcc and outbuf copies
of one seed, ck_wr with its load) ran 1.25 ns in 4.5 s with three chains (one seed, three inputs),
but 83 s with six chains (two seeds) and 157 s with the same seed's three chains twice, at tt from
all nodes at 0; a deck of 24 chains was stopped after 12 minutes. The slow runs took 2,764 time
points against 959, crowded at some edges, and about 30 ms a point against 5.

**Cause.** ngspice's default absolute tolerances (abstol 1e-12 A, vntol 1e-6 V) against the kit
cells' extracted networks (resistors down to 0.03 ohm) and the corrector's floating leg nodes:
with more chains in one matrix, some node somewhere is always at an edge, and the Newton
iterations and rejected steps multiply. A start from the operating point instead of all nodes at 0
was no better (7,472 points in the first 100 ps of a three-chain deck, after dynamic gmin
stepping).

**Fix.** The chain decks run with `abstol=1e-10 vntol=1e-5`, as the ring group's decks do: six
chains in 3.9 s with duties within 0.01 % of the default tolerances' run, 24 chains in 15.6 s.
From all nodes at 0 the chain settles in two periods at tt (duty within 0.04 % of the value after
five), so each run was first 1.25 ns: two periods settling, one measured.

**Second failure.** Two periods do not settle at ss: the off legs' nodes behind their resistors
(up to 645 kohm) settle slowest, and at ss_hot the chain's duty after two periods read 0.14 to
0.19 % from its value after eight (the design review of this change, its own runs of the bench's
chains), so the bench's figure understated the residue. The whole bench at ss_hot (make dcc,
schematic) read duty_err_pct 0.3220 after two settling periods, 0.3710 after six and 0.3710 after
ten. **Fix:** six settling periods, 2.6 ns a run (about 6.5 core-minutes a corner).
