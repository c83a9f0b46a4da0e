# Controller: `locked` stayed 1 while the reference was missing

**Seen.** In the logic bench's case lost_ref (the reference stopped for 500 periods in lock,
CTRL.relock set), the locked pin and STATUS.locked stayed 1 through the whole outage, while the
plant's PFD held DN, vc ran down and the ring slowed; lock_lost rose only after the reference
came back. The case checked only after the return, so it passed.

**Cause.** Every controller flop except the divider-edge counter runs on refclk. With refclk
stopped, seq, lockdet and regs stand still, so nothing can take lock away until the reference
returns.

**Fix.** A reference-activity check in the div_clk domain (refmon): refclk/2 from a toggle flop
on refclk's falling edge, into the div_clk domain through a two-flop synchroniser; 16 divider
periods without a change of it set ref_lost. The falling edge puts tog's changes half a period
from the divider's edge in lock, where f_div = f_ref = 250 MHz and a rising-edge toggle would be
sampled right at its transitions. 16 periods are 64 ns (16 reference periods) at the stop and
at most 306 ns as the divider slows towards its band's bottom (52 MHz, ss_cold's lowest curve
end at N = 13). The `locked` pin is locked_q & !ref_lost; ref_lost, through a two-flop
synchroniser back into refclk, is a loss of lock in LOCKED and TRIM once the reference is back
(lock_lost, relock if enabled), and STATUS.locked takes that synchronised copy. ref_lost clears
only after four changes of refclk/2, after seq has dropped locked_q, so the pin does not pulse
high at the return. With div_clk stopped as well the check cannot run; lockdet drops lock
within about five cycles of the reference running with no divider edges.
lost_ref now checks the pin during the outage: it fell 23 periods after the stop, lock_lost
rose 3 cycles after the return, and the loop locked again. The same bench on the former RTL
fails lost_ref on all three of those checks.
