# Controller: a zero-width pulse on dcd_clk at the end of the trim

**Seen.** In an Icarus run of mirquad_ctrl with a behavioural detector, the duty trim gave 337
rising edges of dcd_clk where two passes of seven steps of 24 comparator clocks make 336; the
last one came at the edge that ends the trim, with dcd_clk low before and after it.

**Cause.** dcc_trim's single clocked process wrote dcd_clk twice at that edge: first 1 (the next
step's first clock), then 0 (the trim ends). The flop ends at 0, but an event simulator applies
both non-blocking writes in turn, so anything that waits on `posedge dcd_clk` (a cocotb trigger,
or the detector's model clocking its comparator) sees a clock edge that the hardware never
makes. Synthesis and Verilator give one value and hide it.

**Fix.** dcc_trim and lockdet are written in two processes: the next values in `always_comb`,
then one assignment for each flop at each edge; seq, bandcal and regs already were. Every
output to the analog core and every status output now takes one value at each edge. The same
run gives 336 edges, spaced 4 cycles apart. A monitor on every single-bit output, looking at
the value after each rising and falling edge, finds no such pulse in that run, and it does
find one on dcd_chop when a second write is patched into a copy of dcc_trim.
