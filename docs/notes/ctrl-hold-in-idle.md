# Controller: the hold was on in IDLE and in reset

**Seen.** seq drove hold = 1 in reset and in IDLE, with en = 0: the vhold cell's dividers drew
their 0.61 mA (tt, the cell's header) with the PLL disabled.

**Cause.** IDLE took FAIL's codes (hold at VDD/2, loop open) as its rest state; the precharge
that the hold exists for is needed only once the sequence runs.

**Fix.** hold is 0 in reset and in IDLE, and 1 from POWERUP on as before (the filter precharges
from the start of the sequence, R11); FAIL and the search keep it. The logic bench's reset values
and its return to IDLE expect hold = 0; every start case still locks with the 32-cycle precharge
alone. The same bench on the former RTL fails reset, regs and reset_search on it.
