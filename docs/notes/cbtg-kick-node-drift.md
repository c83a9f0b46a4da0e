# cbtg: the N gate's kick nodes left behind by gni while open

**Seen.** Cold start at tt (benches/cbtg.py, 768 ns of close low): 1.10 VDD from gate to drain on
GA at the first swap after close rose. With a holder on each kick node (two rvt PMOS in series from
gni, gates on gm) the stress fell to 1.04 VDD, but the first swap after close then forward-biased
ka's p+ diffusions 76 mV above their well gni (70 mV at ss_hot). A leaker in its place (one slvt
PMOS, gate on its source) passed ss_hot but at ff_cold left ka 0.3 V under gni through the whole
cold start: GA then conducted from gni into the setter, gni sagged 50 mV a cycle, a capacitor top
sat 132 mV over it before its make, and GA saw 1.32 VDD at close.

**Cause.** While the gate is open the kicks of GA and GB stop and ka, kb float. gni follows vf
(gni = vf + VDD) as the hold brings vf up at power-up; nothing lifted ka and kb with it. The gated
holders lifted them, but they are fully on while gm is still at vf: at close they fought the first
kick down (ka fell 0.53 V instead of 0.65 V), and the kick back up at the swap overshot gni by what
they had taken. The leaker's off current (0.1 nA at ss_cold, own op run) needs microseconds, not
nanoseconds, to lift 6 fF by 0.3 V.

**Fix.** One rvt PMOS gated by gm (on while open) from gni, then 2 Mohm (times rscale) to the kick
node: ka follows gni within about 12 ns, and the first kick loses about 10 mV in the 0.2 ns before
gm turns the holder off. The PMOS sits on the gni side, so the node between the two is never left
above gni when gni sags at close (with the resistor on the gni side it read 36 mV forward at tt).
