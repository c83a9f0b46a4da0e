# dcd: wrong decision at 2.1 mV without mismatch

**Failure.** At tt, with the detector on an ideal 50 % 3 GHz clock through a kit BUFx4 and its
averagers started at va - vb = +2.1 mV (0.15 % duty), dout read 0; started at -2.1 mV it read 1.
Started at +20 mV it read 1, as it should. With exactly 50 % in, va - vb drifts to about +2.3 mV
after 40 ns (still settling), so the drift cannot explain the wrong sign.

**Cause.** Not found in the time given. Candidates: kickback of the StrongARM onto the 30 fF second
averager capacitors through unequal drain swings, and the uneven 3 GHz coupling of ck (direct) and
its complement (through the internal inverter) into the two averagers. An offset after the chopper
cancels between the two trim passes; one ahead of it (the complement inverter) does not.

**Fix.** Open. Next steps: sweep va - vb at the comparator with both chop states to separate the
comparator's offset from the averagers', then enlarge the second averager capacitors or add a
preamplifier stage if kickback is the cause.
