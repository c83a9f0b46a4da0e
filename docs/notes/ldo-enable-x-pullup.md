# ldo: en low still drew 52 uA

Seen: with en low the regulator's supply drew 52 uA at tt, 45 uA of it through the pull-up on x
(dev deck, DISABLED line).

Cause: x pulled to VDD is the drain of the P inputs' X devices; with vreg at 0 their gates are low,
so the current ran from x through the inputs into the mirror diode at ap.

Fix: x is pulled to vss (NMOS, gate enb); stage 2 then turns fully on, which only helps the pass
gate's pull-up. Left: 7 uA at tt, the leakage of the big P tails with their gates at VDD.
