# cbtg bench: the current through the gate reversed in the Ron run

**Seen.** The Ron run at ss_hot stopped: the current through the gate fell below 0.1 uA in the
window at vf = 0.15 V. A later order that started at 0.15 V read a mean Ron 3 % high at the first
levels (tt), falling level by level.

**Cause.** After vf stepped down by 0.2 V, vc, on C3, lagged above vf for several nanoseconds, so
the test current (vc pulled 20 mV below vf) reversed inside the window. Started at 0.15 V, the P
half's gate settles slowly: its joint switches have Vsg of about vf there, and from cold they carry
the whole charge of CZ.

**Fix.** The run starts at 0.35 V, steps down once to 0.15 V with one more cycle to settle, then
rises level by level (0.05 or 0.1 V a step), so vc lags in the test current's own direction; Ron is
read where the current keeps its direction, and a window that sees it below 0.1 uA stops the bench.
