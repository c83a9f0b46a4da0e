rawfile test deck: a 1 GHz sine into an RC, a DC supply into a resistor
* Source of the rawfiles that tests/test_raw.py and tests/test_measure.py read. The tests run
* it with ngspice -b in a temporary folder; the rawfiles are not committed.
* v(a) = 0.5 sin(2 pi 1e9 t); i(v1) = -(v(a) - v(b)) / 1k (ngspice: current into the + node).
* i(vdd) = -0.7 V / 700 ohm = -1 mA: the supply delivers 0.7 mW.
V1 a 0 sin(0 0.5 1g)
R1 a b 1k
C1 b 0 100f
Vdd d 0 0.7
Rd d 0 700
.tran 10p 3.2n
.control
run
set filetype=binary
write rc_bin.raw v(a) v(b) i(v1) i(vdd)
set filetype=ascii
write rc_asc.raw v(a) v(b) i(v1) i(vdd)
ac lin 3 1meg 10meg
set filetype=binary
write ac_bin.raw v(b)
set filetype=ascii
write ac_asc.raw v(b)
echo MIRQUAD_DECK_DONE
.endc
.end
