* cbtg_clk: refresh clock of the bootstrapped gate cbtg (the architecture, Blocks; the design review,
*   R4 and R14).
* Ports: ref (the reference, full rail, through a kit inverter at the top level), close (VDD level:
*   1 = the gate conducts), gen (VDD level, the controller's gate_en: 0 parks pa and pb at 0 while
*   ref keeps running, R20), pa (the refresh state: toggles at each falling edge of ref, so each
*   bootstrap capacitor of cbtg serves one reference cycle and is swapped 2 ns away from the pump
*   pulses at the rising edge), pb (close, taken while ref is high and held while it is low, so the
*   gate never opens or closes in the middle of a swap), vdd, vss.
* Job: ck and ckb from ref (CK1, CK2 keep their edges slower than ref's coupling); a master-slave
*   flip-flop of transmission gates with its own qb as input gives q, buffered to pa (2 fins: pa
*   drives the first stage of cbtg's delay chain and its loads); a latch of transmission gates,
*   transparent while ref is high, gives pb (2 fins: pb drives two NAND inputs and a delay in cbtg).
*   The outputs are NOR gates with genb (not gen): while gen is low pa = pb = 0, the gate's parked
*   state, whatever the flip-flop does; when gen rises pa takes q at once (the gate's phases wait
*   about 1 ns more: cbtg's gena), and the first refresh swap comes at the next falling edge of ref
*   or at once.
*   All devices lvt 1 fin but the output buffers: the clock runs at 250 MHz with edges of tens of ps.
* Rule (the architecture, Blocks; R14): every node is between vss and vdd; NMOS bodies at vss,
*   PMOS wells at vdd; no junction is forward-biased and no device sees more than VDD. The figures of
*   cbtg's bench include these 32 devices.
* Budget: part of the 0.3 mW of PFD/CP/gate/hold/bias; a few uW (estimated from its node
*   capacitance at 250 MHz; not measured alone).
* Devices: 38 FinFETs (54 fins), 2 capacitors of 1 fF, 14 wire loads.
* Measured: with cbtg in its bench (benches/cbtg.py; see cbtg's header for the figures). Not run
*   alone: no separate timing or power run of this cell.
.subckt cbtg_clk ref close gen pa pb vdd vss
* ---- clock phases -----------------------------------------------------------------------------
NK1n ck ref vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ ck = not ref: drives the transmission gates of the master, the slave and the latch
NK1p ck ref vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ ck
NK2n ckb ck vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ ckb = ref, delayed: the complementary gates
NK2p ckb ck vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ ckb
CK1  ck vss {1f*cscale}                        $ load: keeps ck's edges slower than the coupling from ref's
CK2  ckb vss {1f*cscale}                       $ load
* ---- the state flip-flop: q toggles each time ref falls ---------------------------------------
* master-slave of transmission gates, its input its own qb
NT1n qb ckb m vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ master input gate, open while its clock is low
NT1p qb ck m vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ master input gate
NI1n mb m vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ master inverter
NI1p mb m vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ master inverter
NI2n mf mb vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ master keeper inverter
NI2p mf mb vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ master keeper inverter
NT2n mf ck m vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ master keeper gate, closed while its clock is high
NT2p mf ckb m vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ master keeper gate
NT3n mb ck s vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ slave input gate, open while its clock is high
NT3p mb ckb s vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ slave input gate
NI3n q s vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ slave inverter: q
NI3p q s vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ slave inverter
NI4n qb q vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ slave keeper inverter: qb
NI4p qb q vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ slave keeper inverter
NT4n qb ckb s vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ slave keeper gate, closed while its clock is low
NT4p qb ck s vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ slave keeper gate
* ---- close latch: transparent while ref is high (close moves just after a rising edge), so pb
* ---- holds still across the falling edge where the gate swaps ----------------------------------
NT5n close ckb c vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ input gate, open while ref is high
NT5p close ck c vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ input gate
NI5n cb c vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ latch inverter
NI5p cb c vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ latch inverter
NI6n cf cb vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ keeper inverter
NI6p cf cb vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ keeper inverter
NT6n cf ck c vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ keeper gate, closed while ref is low
NT6p cf ckb c vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ keeper gate
* ---- outputs: gated by gen (R20): with gen low pa and pb are held at 0, the gate's parked state
* ---- (its phase logic holds every capacitor idle), whatever the flip-flop and ref do -----------
NGBn genb gen vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ genb = not gen: one input of each output NOR
NGBp genb gen vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ inverter
NOAn pa qb vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ pa = NOR(qb, genb) = q and gen: drives the first delay stage and two gates in cbtg
NOAg pa genb vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ holds pa at 0 while gen is low
NOAp pax qb vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ NOR pull-up stack: 4 fins a device, so the stack of two drives pa as the 2-fin inverter did
NOAq pa genb pax vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ NOR pull-up stack
NOBn pb cb vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ pb = NOR(cb, genb): close as latched while ref was last high, and gen
NOBg pb genb vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ holds pb at 0 while gen is low
NOBp pbx cb vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ NOR pull-up stack, as NOAp
NOBq pb genb pbx vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ NOR pull-up stack
* ---- wire loads -------------------------------------------------------------------------------
Cw_ck ck vss {cw*cscale}
Cw_ckb ckb vss {cw*cscale}
Cw_qb qb vss {cw*cscale}
Cw_m m vss {cw*cscale}
Cw_mb mb vss {cw*cscale}
Cw_mf mf vss {cw*cscale}
Cw_s s vss {cw*cscale}
Cw_q q vss {cw*cscale}
Cw_c c vss {cw*cscale}
Cw_cb cb vss {cw*cscale}
Cw_cf cf vss {cw*cscale}
Cw_genb genb vss {cw*cscale}
Cw_pax pax vss {cw*cscale}
Cw_pbx pbx vss {cw*cscale}
.ends cbtg_clk
