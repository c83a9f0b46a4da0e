* lf: passive part of the switched loop filter (R2, C2, C1 on vf; C3 on vc).
* Ports: vf (charge-pump output node), vc (regulator input, behind the gate cbtg), vss.
* Values (architecture loop plan, R2): zero 1/(2 pi R2 C2) = 0.93 MHz, C1 pole
*   (C1 + C2)/(2 pi R2 C1 C2) = 32.5 MHz, C1 = C2/34; C3 = C1/4 so that the gate's R3 is about R2
*   and the third pole R3 C3 sits near 160 MHz. Ideal parts with the corner spread.
* Measured: passive, no figures of its own (see cbtg for the third pole).
.subckt lf vf vc vss
R2  vf  vz  {856*rscale}    $ zero 0.93 MHz with C2; Icp is set from a resistor scaled like R2
C2  vz  vss {200p*cscale}   $ integrating capacitor, 150 to 250 pF for the filter noise budget
C1  vf  vss {5.9p*cscale}   $ C2/34: pole 32.5 MHz, 35:1 from the zero around fc 5.5 MHz
C3  vc  vss {1.47p*cscale}  $ C1/4: third pole with R3 (about 680 ohm) at 160 MHz
Cw_vz vz vss {cw*cscale}    $ wire load of the internal net
.ends lf
