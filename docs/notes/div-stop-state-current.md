# The divider's current with its clock stopped after power-up

**Seen.** The IP's off-current run (the loop bench's `ioff_ua`: the whole top level from every
node at 0 with the supply on, en low, the reference running) read 10.87 uA at tt with the
divider's share 5.15 uA, the largest of any block. The chain alone (cells/div.sp, its input held
at 0 from power-up, development deck, schematic, the mean over 100 to 150 ns) draws 2.68 uA at tt,
3.64 at ss_hot and 12.9 at ff_hot; stopped from a running state (the input gated low at three
phases of the count) the same chain draws 1.4 to 5.7 nA at tt.

**Cause.** A TSPC cell is static only while its clock is low: stage 1 is driven, stage 2 is
precharged and stage 3 is held by its keeper. The first cell's clock is the 45-degree buffer's
output, low with en low, but the second and third cells are clocked by the outputs of the cells
before them, which power up in any state. From all nodes at 0 the last cell powered up with its
clock high: its stage-1 node xm floats (0.22 V at tt) and its evaluation node y1 sits at 0.34 V,
so stage 2 and stage 3 conduct from rail to rail.

**Fix.** A reset (cells/div23.sp, port `rst`; cells/div.sp makes rst = not en): one 1-fin rvt
NMOS pulls each cell's Q1 (z1) low while the IP is off. With the first cell's clock low its Q1 is
held by the keeper alone, so the reset flips it and its output falls; the next cell's clock then
falls, and so on down the chain, until every cell's clock is low and every node is driven. The
device's off leakage on z1 is a small fraction of the keeper's hold (1-fin rvt against the
keeper's 1-fin rvt stack, on), and its drain adds about 0.05 fF to z1.

**Check.** The same power-up deck with the reset (development deck, schematic): 1.7 nA at tt,
25 nA at ss_hot, 43 nA at ff_hot; stopped from a running state, 1.5 to 1.6 nA at tt. The
divider's range with the reset is the `divider` bench's (row divider_range) and its delay the
model's fit (`make fits`).
