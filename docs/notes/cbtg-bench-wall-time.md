# cbtg bench: past its share of CI time

**Seen.** The bench takes about 10.5 minutes of one core a corner at tt (signoff sim, 635 s), where
the architecture's budget gives it 4: the Ron run about 100 s, the cold start about 530 s.

**Cause.** The cold start must run 800 ns (power-up, the search with close low, the close, four
cycles more): 200 reference cycles of the refresh. With chgtol = 1e-17, which these cards need (the
note on the gate bench's time step), each refresh cycle takes 250 to 300 time points, and each time
point costs the evaluation of every device (the gate and its clock about 200, vhold 78).

**Tried.** A refresh on every eighth cycle while the gate is open (a three-bit counter in
cbtg_clk): 672 s instead of 820 s for the cold start with the regulator in, because a quiet cycle
still took 150 points (the clock's flip-flops switch at each edge of ref) and the 64 devices of the
counter weigh on every point; and the gate's start-up, where boosted tops stand over gni before the
first makes, spread over 300 ns. Reverted.

**Fix so far.** The cold start carries the regulator's input as its measured capacitance (the Ron
run's charge over each vc step, or regulator_input()) instead of the regulator and its bias block
(about 160 devices): 635 s at tt, then 481 to 565 s over the five corners with the final cell.
Not met: 4 minutes a corner. A shorter cold start, or one with the
refresh stopped beside a separate long close-low run of the gate alone, would meet it; both change
what the bench shows, and neither is done.
