# ldo: gain collapse at light load, hot corners (slvt pass device)

Cause: with a 160-fin slvt pass device the gate sat at VDD - 0.12 V at 0.1 mA (ff_hot), so the
stacked PMOS pull-up of the error amplifier had 0.12 V across it and left saturation. Its output
resistance fell from ~100 kOhm to ~3 kOhm: closed-loop bandwidth 58 to 89 MHz at the hot corners
and a static error of 12.3 mV at vc 0.50 V (ldo dev deck, ff_hot).

Fix: the pass device is pmos_lvt (192 fins). Its higher threshold puts the gate 0.19 V or more
below VDD at light load while 1 mA at 0.15 V dropout (ss_hot) still leaves the gate near 0.2 V.
