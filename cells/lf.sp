* lf: passive part of the switched loop filter (R2, C2, C1 on vf; C3 on vc).
* Ports: vf (charge-pump output node), vc (regulator input, behind the gate cbtg), vss.
* Values (architecture loop plan, R2): zero 1/(2 pi R2 C2) = 0.93 MHz, C1 pole
*   (C1 + C2)/(2 pi R2 C1 C2) = 32.5 MHz, C1 = C2/34; C3 with the gate's R3 (about 640 ohm at tt)
*   sets the third pole near 160 MHz. Ideal parts with the corner spread.
* Why R2 is 1.7 kohm and C2 100 pF, not the plan's 0.86 kohm and 200 pF: with the regulator's
*   alpha = 0.5 the oscillator's gain from vc is 4 to 8.5 GHz/V at 3.0 GHz (the ring's band plan),
*   and Icp = 2 pi N fc / (R2 Kvco) asked 57 to 115 uA of a pump whose 4-bit DAC stops at 75 uA.
*   Doubling R2 (and halving C2 and C1, so the zero and the C1 pole stay) halves the current:
*   35 to 50 uA (mirquad.cptable). The filter's thermal noise, about Kvco/Icp, doubles with it;
*   at these gains it stays a small share of the jitter budget (the model bench's jitter by
*   source). C3 stays 1.47 pF: the gate is sized for its pole with it, and C3 is now half of C1.
* Measured: passive, no figures of its own (the cbtg bench gives the third pole).
.subckt lf vf vc vss
R2  vf  vz  {1712*rscale}   $ zero 0.93 MHz with C2; Icp is set from a resistor scaled like R2
C2  vz  vss {100p*cscale}   $ integrating capacitor: R2 C2 = 171 ns, the plan's zero
C1  vf  vss {2.94p*cscale}  $ C2/34: pole 32.5 MHz, 35:1 from the zero around fc 5.5 MHz
C3  vc  vss {1.47p*cscale}  $ third pole with the gate's R3 (about 640 ohm at tt) near 170 MHz
Cw_vz vz vss {cw*cscale}    $ wire load of the internal net
.ends lf
