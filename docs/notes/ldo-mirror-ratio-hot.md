# ldo: the NMOS mirror of the P sets copied 4.5 to 9 % high

Seen: with a slvt 2-stack mirror (ap diode at 0.12 to 0.17 V, output x at 0.25 to 0.30 V) the law
was 4 to 13 mV low at ff_hot over the whole window, 5 mV at ss_hot and ff_cold (ldo law runs). The
operating points read mirror output / diode = 1.045 (tt), 1.059 (ss_hot), 1.090 (ff_hot).

Cause: a weak-inversion 20 nm slvt device has gds/ID of 2 to 3 /V at hot; 0.13 to 0.17 V more on
the output's drain gives the excess current, an error current at x that the loop cancels with an
input offset.

Fix: the output device is cascoded (slvt, gate from a replica of the diode and the cascode fed by
1 U), so its drain sits at the diode's voltage; the mirror is lvt (lower gm/ID: less noise and a
better ratio). The law came within +-2 mV at the same corners; the N set's PMOS copies got the
same treatment (cascodes biased from a replica at 1/25 of the current).
