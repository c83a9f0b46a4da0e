# dcd: the deck with the whole chain and the detector does not start

**Failure.** A development deck with the input driver, dcc, outbuf, the ck_wr load and the dcd on
ck_wr either failed its operating point ("Transient op failed, timestep too small", trouble at the
input kit buffer's internal node) or, with `rshunt` or gmin stepping that did converge, ran a 3.4 ns
transient for over 10 minutes. The chain without the dcd runs 3.4 ns in about 5 s, and the dcd alone
on an ideal clock through a kit BUFx4 runs 3 ns in about 8 s.

**Cause.** Not found. Tried: `.ic` on the averagers, `.nodeset` on the SR latch, `uic`, gear
integration, raised iteration limits; none helped.

**Fix (for now).** The corrector deck loads ck_wr with the detector's input devices (its complement
inverter) and the detector has a deck of its own on an ideal clock through a kit BUFx4. Open: a
single deck with the detector on ck_wr.

**Update.** With the present cells (the detector with its preamplifier and NOR latch, and the
corrector as it stands) the deck with the whole chain and the detector on ck_wr starts from its
operating point at all five corners and runs 3.4 ns in about 3 s of one core (scratch decks under
build/dcd). The detector's bench (mirquad.dcd) runs that deck for its probe and ck_wr runs. The
earlier failure's cause was not found; if it comes back, the corrector deck's stand-in load
remains.
