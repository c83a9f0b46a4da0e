# Pump: no UP current for some 40 ns after the close

**Seen.** In the settling run of the two-run form at tt (pllcore on transistors, schematic;
`benches/pll.py loop`), after the pump's enable the phase error grew from 100 ps to 405 ps
over nine reference cycles while vc fell by 1.3 mV, although the PFD asked for UP all along;
only then did vc rise and the error turn. The first loop's review saw the start of the same
thing at tt (R17: vc falling for two cycles while the PFD asked for UP).

**Cause.** pllcore enabled the pump with cp_en, the close. With its enable low the pump pulls
pbias to VDD and turns off its replica loop and amplifiers; after the enable the replica loop
must pull pbias down from VDD through the UP sources' gate capacitance, and until it has the
UP sources give nothing, while the DN sources, biased from the mirror, work at once. The pump's
fit measured its enable charge with the PFD cleared (no pulses), so it could not see this.

**Fix.** The pump's enable is the bias's enable (en, high from power-up); cp_en only holds the
PFD cleared, so the close releases the PFD onto a pump that has been running into its dump for
the whole search. Settling run at tt after the change: the error peaks at 207 ps four cycles
after the enable (vreg still off its preset then, the note on the loop runs' start) and turns.
The pump's own leakage with its enable low (item cp-leakage) now matters only before the bias
is up. The fit's decks take the pump's enable from pllcore (mirquad.fit.pump_enable_net).
