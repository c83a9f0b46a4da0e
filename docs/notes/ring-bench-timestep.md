# ring bench: transient stalls or aborts with "timestep too small"

- Failure: with band bits off, the ring deck either crawled (0.3 ns of simulated time not done in
  100 s) or stopped with "Timestep too small" a few hundred ps in; the node named (a kit driver's
  internal node, or `b0`) was only where the solver gave up. ngspice exits 0 there, so a frequency
  measure just failed. Bands with every bit on ran normally.
- Cause: the default absolute current tolerance (abstol 1 pA) against the leakage of the off leg
  switches and of the legs' nodes behind them: the solver cut the step trying to resolve currents
  far below anything that moves a tap. Starting without an operating point (`uic`) made it worse.
- Fix: the ring decks set `.options abstol=1e-10 vntol=1e-5` (100 pA and 10 uV, both far below
  the ring's microamps and millivolts), solve the operating point with vreg at 0 (so every ring node
  starts at 0 without `.ic`), bound the step at 3 ps near 3 GHz, and reset each measure to 0 before
  it and check it after it.

**Now.** The tuning run sets `abstol=1e-10 vntol=1e-5` (it had been left out of the deck), which
also cuts the Newton iterations of the resized cells from 7.1 to 2.8 a point; the regulator's
start needs a maximum step of 6 ps or less (the note on the ring bench's CI time).
