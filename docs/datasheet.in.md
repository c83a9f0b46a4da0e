<!-- template: the datasheet's hand-written part. tools/datasheet.py (make datasheet) fills each datasheet marker from a signoff run and writes docs/datasheet.md; edit this file, never the output. -->
# mirquad: 2.0 to 3.25 GHz ring PLL with quadrature outputs and duty trim (ASAP7, pre-layout)

<!-- datasheet:run -->

**State.** A pre-layout design: every analog block is a transistor schematic on the ASAP7
predictive FinFET models (BSIM-CMG), simulated in ngspice with estimated wire loads and ideal
resistors and capacitors with a stated spread; no analog layout exists (ASAP7 draws none, and
doubled wire loads stand in for it: the doubled-wire report). The controller is synthesisable
SystemVerilog, simulated in Icarus. The design is **not signed off**: the line above gives the
run's verdict where it is a sign-off run, and the rows and parts that are not met or not built
are listed under "Not built, not met" at the end, each with its reason.

## 1. What it is

Mirquad is clock IP for the PHY of an LPDDR5-class DRAM controller. From a 250 MHz reference it
makes a write clock `ck_wr` and four quadrature strobe phases `ph0`, `ph90`, `ph180`, `ph270`
at N × 250 MHz, N = 8 to 13 (2.0 to 3.25 GHz; N = 12 gives 3.0 GHz).

- A supply-regulated ring PLL: a tri-state PFD with reset delay, a current-steering charge pump
  (4-bit current, 5 µA a step, set from the band by a fixed table), a passive filter (R2, C2, C1)
  whose third-pole resistor and loop switch is one complementary bootstrapped transmission gate
  (R3 and SW1, refreshed once a reference cycle away from the pump pulse), C3, a regulator
  (vreg = vc/2 + 0.325 VDD) and a four-stage pseudo-differential inverter ring with eight bands
  (3-bit, switched fin legs), eight phase buffers and a 2/3-cell TSPC divider chain.
- Automatic frequency calibration by a switched loop filter: during the band search the gate is
  open and a hold switch (SW2) ties the filter to a resistive VDD/2; an open-loop binary search
  counts the divider against the reference and picks the band; then the loop closes. (Technique:
  Han et al., "Switched-loop filter for automatically frequency-calibrated phase-locked loops",
  Microelectronics Journal 44 (2013), sections 3 and 4.)
- A split-inverter duty-cycle corrector on `ck_wr` (7-bit trim) with a clocked, chopped duty
  detector; the controller trims it in two successive-approximation passes.
- A controller (`mirquad_ctrl`, refclk domain): start-up sequence, band search with a reach check,
  lock and loss-of-lock detection on free-running counters, an APB3 register block, the pump
  table and the duty trim.

```
 refclk 250 MHz -+---------------------------------------------> mirquad_ctrl (SystemVerilog, refclk domain, APB3)
                 |                                  band[2:0] icp[3:0] nsel[2:0] hold hsel[1:0] close
                 v                                  cp_en ring_rst trim[6:0] dcd_clk dcd_chop ^ div_clk dcd_out
 +-----+ up,dn +----+ vf +--------------+ vc +-----+ vreg +---------------+ 8 taps +---------+
 | PFD +------>| CP +--->| CBTG (R3,SW1)+--->| LDO +----->| ring, 4 stages+------->| phbuf x8+-> ph0 ph90 ph180 ph270
 +--^--+       +----+    | + refresh clk|    +-----+      | latches, 3-bit|        +-+------+-+
    |         R2 C2 C1 --+              +-- C3            +---------------+       45 |  225 |
    |         vhold (SW2) ties vf and vc to a resistive VDD/2 during the search      v      v
    |                                                                       +-----+  +-----+ +------+
    +---------------- div_clk <---- TSPC 2/3 x 3, N = 8..13 <---------------+ div |  | DCC +>|outbuf+-> ck_wr
                                                                            +-----+  +-----+ +--+---+
                                                                      dcd (clocked, chopped) <--+
```

The IP is two views that are wired together at the next level up: the analog macro `mirquad`
(`cells/mirquad.sp`, its leaf blocks in `cells/`) and the controller `mirquad_ctrl` (`rtl/`).
Each controller output drives the macro's pin of the same name (a bus `band[2:0]` drives
`band2 band1 band0`, bit 0 to `band0`); `div_clk` and `dcd_out` go back.

## 2. Pins

### 2.1 The analog macro `mirquad`

Every input is a static or slow VDD-level CMOS signal from the controller, except `refclk`. Loads
are those that the benches put on each pin; a figure of this datasheet holds at those loads only.

| pin | dir | level | load / drive | meaning |
|---|---|---|---|---|
| `refclk` | in | VDD CMOS, 250 MHz | the PFD's reference input and the gate's refresh clock (`cbtg_clk`), 0.15 fF of wire; the benches drive it through 200 Ω with 15 ps edges, 50 % duty | the reference; its rising edge is the timing edge, its falling edge swaps the gate's bootstrap capacitors |
| `en` | in | VDD | static | bias, regulator, pump, phase buffers, divider and duty detector on (high); low: all of them off, vreg pulled to 0, the phase outputs and `div_clk` low, no static current but leakage |
| `gate_en` | in | VDD | static | the bootstrapped gate's refresh runs (high); low: the gate parked (no boost, every plate on a rail, the loop switch off). Raise it only with the hold on and vf inside 0.15 to 0.55 V (the controller: 16 cycles into POWERUP); `close` only while it is high |
| `band0..band2` | in | VDD | static | ring band, 0 (slowest) to 7; `band0` the LSB |
| `icp0..icp3` | in | VDD | static | pump current, code × 5 µA (the controller's table keeps 30 to 50 µA); `icp0` the LSB |
| `nsel0..nsel2` | in | VDD | static | divider ratio N = 8 + nsel (8 to 13 used; the chain also makes 14 and 15, which the register refuses); `nsel0` the LSB |
| `hold` | in | VDD | static | SW2: ties vf and vc to resistive taps of VDD (0.6 mA while held) |
| `hsel0`, `hsel1` | in | VDD | static | hold tap: `hsel1 hsel0` = 00 or 11 VDD/2, 01 0.31 VDD, 10 0.68 VDD (reach check) |
| `close` | in | VDD | static | the bootstrapped gate conducts (the loop is closed); low opens it |
| `cp_en` | in | VDD | static | releases the PFD (held cleared while low); the pump itself runs with `en` |
| `ring_rst` | in | VDD | static | holds the ring out of its latched state (a0 low, a0b high) |
| `trim0..trim6` | in | VDD | static | duty-cycle corrector code, `trim6` the MSB; 64 gives about 50 % for a 50 % input; the duty rises with the code |
| `dcd_clk` | in | VDD | the detector's comparator clock, 62.5 MHz or slower (the controller gives refclk/4 while it trims, 0 otherwise) | clocks the duty detector |
| `dcd_chop` | in | VDD | static | swaps `ck_wr` and its complement ahead of the detector's averagers |
| `ph0`, `ph90`, `ph180`, `ph270` | out | full rail at VDD, N × 250 MHz | each for 5 fF of wire plus one kit `BUFx2_ASAP7_75t_R` input, the same on all four (quadrature depends on equal loads) | quadrature strobe phases from the 0°, 90°, 180° and 270° buffers: `ph90` lags `ph0` by a quarter period |
| `ck_wr` | out | full rail at VDD, N × 250 MHz | 10 fF of wire plus one kit `BUFx4_ASAP7_75t_R` input (and the duty detector inside) | write clock: the 225° phase through the duty-cycle corrector and the output buffer; it leads `ph0` by 135° |
| `div_clk` | out | full rail, the output's frequency / N (250 MHz in lock) | the controller's inputs (its second clock domain) and the PFD inside | the divider's output; its rising edge is the timing edge; duty 4/N (50 % at N = 8, 31 % at N = 13) |
| `dcd_out` | out | VDD | the controller's synchroniser | the duty detector's decision: 1 when `ck_wr`'s duty is above 50 % with `dcd_chop` = 0 (inverted with `dcd_chop` = 1) |
| `vdd`, `vss` | supply | 0.7 V ±5 % | | one supply for the whole macro; the ring runs from the internal regulator's vreg |

### 2.2 The controller `mirquad_ctrl`

One clock domain, `refclk`, for everything but the divider-edge counter and the reference-activity
check, which run on `div_clk` (each crossing is a two-flop synchroniser or a Gray-coded count;
`rtl/mirquad_ctrl.sv` lists them). Every output to the macro is a flop in the refclk domain.

| pin | dir | width | meaning |
|---|---|---|---|
| `refclk` | in | 1 | the 250 MHz reference, also the APB clock |
| `rst_n` | in | 1 | reset, low active: asserts at once, releases at the second `refclk` edge (two-flop synchroniser) |
| `psel`, `penable`, `pwrite` | in | 1 each | APB3 slave, on `refclk` |
| `paddr` | in | 8 | register address (section 6) |
| `pwdata` | in | 32 | write data |
| `prdata` | out | 32 | read data, combinational in the access phase, 0 otherwise |
| `pready` | out | 1 | tied to 1: zero wait states |
| `pslverr` | out | 1 | the access is refused (section 6), combinational in the access phase |
| `div_clk` | in | 1 | from the macro |
| `dcd_out` | in | 1 | from the macro, asynchronous (synchronised inside) |
| `en`, `gate_en`, `band[2:0]`, `icp[3:0]`, `nsel[2:0]`, `hold`, `hsel[1:0]`, `close`, `cp_en`, `ring_rst`, `trim[6:0]`, `dcd_clk`, `dcd_chop` | out | | to the macro's pins of the same names (section 2.1) |
| `locked` | out | 1 | lock (STATUS bit 0), and low at once while the reference is missing |
| `lock_lost` | out | 1 | sticky loss of lock (STATUS bit 1) |
| `cal_fail`, `ring_fail`, `lock_fail`, `trim_fail`, `trim_done` | out | 1 each | STATUS bits 2 to 6 (sections 6 and 8) |

## 3. Operating conditions

The five corners of the locked limits file; every row stands at all five unless the electrical
table says otherwise. Resistors and capacitors are ideal, times `rscale` and `cscale` (the slow
corners take the high values, the fast ones the low). Mismatch is a threshold offset of sigma
30 mV/√nfin on every device, drawn from fixed seeds in the `quad` (16 seeds) and `dcc` (8 seeds)
benches.

| corner | process | VDD | temperature | rscale | cscale |
|---|---|---|---|---|---|
| tt | typical | 0.700 V | 25 °C | 1.0 | 1.0 |
| ss_cold | slow | 0.665 V | 0 °C | 1.2 | 1.1 |
| ss_hot | slow | 0.665 V | 105 °C | 1.2 | 1.1 |
| ff_cold | fast | 0.735 V | 0 °C | 0.8 | 0.9 |
| ff_hot | fast | 0.735 V | 105 °C | 0.8 | 0.9 |

Reference 250 MHz; N = 8 to 13; the loads of section 2.1 on every output.

## 4. Electrical characteristics

Every row of the sign-off, at each of its corners, from the run named at the top. "Model" figures
come from the edge model fitted at the corner to the schematic's block benches; "schematic"
figures from transistor runs; none comes from a layout except the controller's flow rows (not
built yet). The loop's figures hold at 3.0 GHz (N = 12) unless a row says otherwise.

<!-- datasheet:rows -->

## 5. Jitter and phase noise (estimated)

<!-- datasheet:jitter -->

![phase noise by source at ss_hot](img/phase_noise_ss_hot.png)

![phase noise by source at tt](img/phase_noise_tt.png)

*Phase noise by source at 3.0 GHz, ss_hot and tt: an estimate from the model, not a
measurement. The edge model's loop linearised on the committed fits `fits/ss_hot.json` and
`fits/tt.json` (the schematic's block benches, made by `make fits`), each source's single-sideband
L(f) from 10 kHz to 100 MHz and their sum (`make pn-plot`, `mirquad/pnplot.py`). Each curve
integrates to the model's jitter of that source on the same fit within 1 % (its test); the
committed fits are those that the `model` bench of a green run matches (row `fits_current`), so
the legend's figures are those of the table above where the run's fresh fit sits on the
committed one. Inside the loop's bandwidth the pump sets the floor; around the crossover (the
table above) the regulator, R2 and the pump lead; above it the ring and the regulator.*

## 6. Register map

APB3 slave on `refclk`, zero wait states. Addresses are byte addresses of 32-bit registers; only
the five below exist. PRDATA and PSLVERR are combinational in the access phase (`psel` and
`penable` high) and 0 otherwise; a read changes nothing. A write is taken at the end of its access
phase. From `rtl/regs.sv` as it is.

| address | name | access | bits | field | reset | meaning |
|---|---|---|---|---|---|---|
| 0x00 | CTRL | RW | 0 | `start` | 0 | 1 runs the sequence from IDLE (section 7); 0 returns to IDLE from any state at the next edge: everything off, loop open, hold off |
| | | | 1 | `relock` | 0 | on a loss of lock: 1 opens the loop and searches again; 0 keeps the loop closed in LOST with no lock claimed |
| | | | 2 | `trim_en` | 0 | after the first lock of a start, run the duty trim once |
| | | | 31:3 | - | 0 | must be written 0 |
| 0x04 | NDIV | RW | 3:0 | `N` | 12 | divider ratio, legal 8 to 13; copied to `nsel` when a search starts |
| | | | 31:4 | - | 0 | must be written 0 |
| 0x08 | STATUS | RO, bit 1 W1C | 0 | `locked` | 0 | the loop is locked (the lock detector's window passed) and the reference is present |
| | | | 1 | `lock_lost` | 0 | sticky: lock was lost (the detector, or the reference missing); write 1 to clear; a loss in the same cycle as the write wins |
| | | | 2 | `cal_fail` | 0 | the reach check failed: N × 250 MHz lies outside band 0's or band 7's reach; the loop stays open on the hold |
| | | | 3 | `ring_fail` | 0 | the ring gave no divider edge in a count twice (after one `ring_rst` retry) |
| | | | 4 | `lock_fail` | 0 | no lock within the acquisition time-out (4096 cycles) |
| | | | 5 | `trim_fail` | 0 | a trim pass ended at code 0 or 127: the corrector's range is used up |
| | | | 6 | `trim_done` | 0 | the trim has finished and its code is loaded |
| | | | 7 | - | 0 | reads 0 |
| | | | 11:8 | `state` | 0 | the sequencer: 0 IDLE, 1 POWERUP, 2 SEARCH, 3 CLOSE, 4 ACQUIRE, 5 LOCKED, 6 TRIM, 7 LOST, 8 OPEN, 9 FAIL |
| | | | 31:12 | - | 0 | reads 0 |
| 0x0C | BAND | RO | 2:0 | `band` | 0 | the ring band in use (during a search, the band under trial) |
| | | | 3 | - | 0 | reads 0 |
| | | | 7:4 | `icp` | 10 | the pump code in use (`cp_table[band]`: 10, 10, 9, 7, 6, 6, 8, 6 for bands 0 to 7; × 5 µA) |
| | | | 15:8 | `count` | 0 | the search's last count of divider edges in 32 reference cycles (32 is on target) |
| 0x10 | TRIM | RO | 6:0 | `trim` | 64 | the duty corrector's code in use |
| | | | 14:8 | `c0` | 0 | the first trim pass's code (`dcd_chop` = 0) |
| | | | 22:16 | `c1` | 0 | the second pass's code (`dcd_chop` = 1); `trim` = (c0 + c1 + 1) / 2, rounded down |

Reset values read: CTRL 0x00000000, NDIV 0x0000000C, STATUS 0x00000000, BAND 0x000000A0, TRIM
0x00000040.

**PSLVERR** answers, and the access changes nothing, for:
- a write to CTRL with any of bits 31:3 set;
- a write to NDIV of N outside 8 to 13 (0 to 7, 14, 15) or with any of bits 31:4 set;
- a write to STATUS with any bit set other than bit 1 (so a read of STATUS written back whole
  is refused whenever another bit reads 1: write 0x2 to clear `lock_lost`, nothing else);
- any write to BAND or TRIM;
- any read or write of an address that is not one of the five (unaligned ones too); such a read
  returns 0.

**What a write does.** CTRL takes effect at the next `refclk` edge. NDIV is read only when a search
starts (a start, or a relock): a legal N written while the loop runs is accepted and reads back,
but the divider keeps the old N and `locked` stays as it is until the next search. To change the
frequency, write NDIV and then CTRL.start = 0 and 1 again (the architecture's relock on an N
write, the design review's R22, is not built).

## 7. Start-up sequence

From `rtl/seq.sv` and `rtl/bandcal.sv`. Times in reference cycles (4 ns each). The sequencer moves
at `refclk` edges; every output to the macro is loaded from the next state, so it changes with
the state and never glitches.

| step | state | cycles | the macro's inputs | what happens |
|---|---|---|---|---|
| reset | IDLE | `rst_n` low; released at the second edge | `en` 0, `gate_en` 0, `hold` 0, `close` 0, `cp_en` 0, band 0, `icp` 10, `nsel` 4 (N = 12), `trim` 64 | everything off, the gate parked, no static current but leakage (section 8) |
| wait | IDLE | until CTRL.start = 1 | as in reset | a start clears `cal_fail`, `ring_fail`, `lock_fail`, `trim_fail`, `trim_done` (not `lock_lost`) |
| power-up | POWERUP | 32 (128 ns) | `en` 1, `hold` 1 at VDD/2, `ring_rst` 1 for the first 8, `gate_en` 1 from the 17th | bias, regulator and pump come up; the hold precharges the filter and brings vf into the gate's window before the gate's refresh starts |
| search, bits 2, 1, 0 | SEARCH | 3 × (8 + 32) = 120 | `hold` 1 at VDD/2, `close` 0, `cp_en` 0, band = trial | each bit from the MSB: set it, settle 8 cycles, count divider edges over W = 32 cycles, keep the bit if the count ≤ 32 |
| search, b against b + 1 | SEARCH | 40 (none if bit 0 gave band 7) | | count the neighbour too and keep the band whose count is nearer 32 (ties to b); `N` was copied to `nsel` at the search's start |
| reach check | SEARCH | 32 + 32 = 64, only at band 0 or 7 | `hsel` 01 (band 0, 0.31 VDD) or 10 (band 7, 0.68 VDD) | count again with vc at the window's edge; band 0 still over 32 or band 7 still under it: `cal_fail`, FAIL with the loop never closed |
| dead ring | SEARCH | + 8 + 40 a retry | `ring_rst` 1 for 8 cycles | a count of 0: reset the ring and count the slot again; a second 0: `ring_fail`, FAIL |
| close | CLOSE | 2 | `hold` 0, then `close` 1 | break before make |
| acquire | ACQUIRE | from 1024 (the lock window) to 4096 (the time-out) | `cp_en` 1 | the PFD released at a reference edge; the lock detector's window restarts at `cp_en` |
| lock | LOCKED | | `locked` 1 | when the reference-minus-divider count difference stays within ±1 over 1024 cycles and ends where it began; `lock_fail` and FAIL (after OPEN, 3 cycles) at the time-out |
| trim | TRIM | 2 passes × 7 bits × 96 = 1344 (5.4 µs) | `dcd_clk` = refclk/4, `dcd_chop` 0 then 1, `trim` = the trial | only if CTRL.trim_en, once a start; lock is watched throughout; then `trim_done` (and `trim_fail` if a pass ended at 0 or 127) |

Search and close take 162 cycles (648 ns) from the end of power-up, 186 with the reach check at
band 7 and 226 at band 0. The loop's phase settles within the acquisition; `locked` rises
1024 cycles (4.1 µs) after `cp_en` where the count difference stays within ±1 from the start,
and 1024 cycles after the window's last restart otherwise. After lock, a
count difference beyond ±2 is a loss (`lock_lost`; with CTRL.relock the loop opens over three
cycles and starts again at POWERUP). With the reference missing, the check on `div_clk` drops the
`locked` pin after 16 divider periods; once the reference is back the loss counts as above.

Measured on the RTL: the `logic` bench (`signoff sim signoff/mirquad.toml logic`, 2026-12-21, 46
cases passed; the RTL in Icarus closed around the plant on the five committed fits, model, no
transistor run). In its 30 start cases (N = 8 to 13 on each corner's fit) `cp_en` rose at cycle
209 of the case (233 with the reach check at band 7, 273 at band 0; the CTRL write at about cycle
15), the plant's phase error was within 10 ps 29 to 344 cycles after `cp_en`, and `locked` read 1
at cycle 1241 to 2361 (STATUS polled every 32 cycles; the later reads are cases where a window
restarted once). The trim took 336 `dcd_clk` periods. A lost reference dropped the `locked` pin 23
divider periods after the stop and set `lock_lost` 3 cycles after its return.

The model's cold start (power-up, search, close with the hold's measured residues, acquisition
to a settled phase, without the lock detector's 1024 cycles) is the stretch row
`cold_start_lock` in section 4.

## 8. Integration

**Supply.** One supply, VDD 0.7 V ±5 %, for the macro and the controller (the controller's outputs
are VDD-level). The ring runs from the internal regulator. The regulator's rejection of VDD is not
built to its target (the design review, R21: 14.5 to 17 dB from 50 MHz to 1 GHz at the ring's load,
24 to 28 dB at 10 MHz, in that review's runs of the schematic): by that review's estimate, 4 to
8 mV of 250 MHz on VDD uses the whole −32 dBc spur row and 1 mV rms of white noise on VDD adds 2.4
to 3.6 ps of jitter. Give the macro its own well-decoupled, quiet VDD; no bench here applies supply
ripple or noise.

**Power.** The row `power` gives the locked loop at 3.0 GHz at tt (every block with its loads,
the corrector included). With `en` and `gate_en` low after power-up (reset and IDLE) the row `ioff`
and the figure `ioff_ua` at every corner (the `loop` bench's off-current run: the whole top level
from every node at 0, the reference running, the ring stopped) give the IP's supply current in
section 4: the phase buffers' tails are off with node o at 0, the duty detector's tail is switched
off, the divider's cells are reset so that it stops with every clock low, and the gate is parked;
about 1 µA of it is the gate's refresh clock switching with the reference. After a stop (CTRL.start
= 0 from a running loop) the design review of this change found the parked gate alone drawing 2.6
to 12 µA at tt and up to 17 µA at ff_hot, and its park overstressing the gate (section 10); no
bench here runs that state. The hold's dividers draw 0.6 mA
while `hold` is 1 (from power-up to the close, and in FAIL).

**Reference clock.** 250 MHz, full-rail CMOS at VDD, 50 % duty. The rising edge is the PFD's; the
falling edge swaps the gate's bootstrap capacitors, which must happen at least 1 ns from any
rising edge (the architecture, section Blocks: duty 25 to 75 % at 4 ns; only 50 % was
simulated). The benches drive it through 200 Ω with 15 ps edges. Its phase noise reaches the
outputs inside the loop's bandwidth (rows `bandwidth_low` and `bandwidth_high`, section 4) as time
jitter one to one,
N² (21.6 dB at N = 12) in phase; the jitter of section 5 holds the IP's own sources only, so a
reference of a few tenths of a picosecond rms over 10 kHz to 20 MHz keeps the sum near the table's
figure. The reference must run whenever the controller does: every register and the sequencer
are clocked by it.

**Loads.** `ph0` to `ph270`: 5 fF of wire and one `BUFx2_ASAP7_75t_R` input each, equal on all four;
another load, or unequal ones, moves the quadrature and has not been simulated. `ck_wr`: 10 fF and
one `BUFx4_ASAP7_75t_R` input. `div_clk` and `dcd_out` go only to the controller, on short wires.

**APB and reset.** The APB runs on `refclk` (PCLK is `refclk`); PREADY is always 1. `rst_n` may
assert at any time; it releases at the second `refclk` edge, so `refclk` must run through the
release. After reset the IP is in IDLE with every analog block off and the hold off.

**Clock domains for timing closure.** `div_clk` is the controller's second clock (the ring's
frequency / N: 250 MHz in lock, down to about 52 MHz at the bottom of a band during the search). The
divider count crosses to `refclk` in Gray code through a synchroniser whose first flop samples on
`refclk`'s falling edge (half a period from the count's change in lock), and `refclk`/2 crosses to
`div_clk` for the reference check: both paths need their constraints in the flow. The
`flow` bench's constraints (`flow/mirquad_ctrl.sdc`, ps) give `div_clk` a 750 ps period (the
ring's top over N = 8 with R9's 10 %, at every corner), bound each crossing by one `div_clk`
period with clock latencies ignored instead of a clock group, and give the APB ports 30 % of the
period at each side; the routed controller meets setup and hold at the flow's slow and fast
corners with a 5 % derate (section 4).

**Bring-up by software.**
1. Release `rst_n` with `refclk` running.
2. Write NDIV = N (8 to 13; the output is N × 250 MHz).
3. Write CTRL = 0x3 (start and relock), or 0x7 to trim the duty cycle after lock (the trim is
   characterised at 3.0 GHz: section 10).
4. Poll STATUS until `locked` (bit 0) is 1, or one of `cal_fail`, `ring_fail`, `lock_fail` (bits 2
   to 4) is 1. The sequence reaches a verdict within 32 + 226 + 4096 = 4354 cycles (17.4 µs) of
   the start, plus 48 a dead-ring retry; with `trim_en`, `trim_done` follows within 1344 cycles more.
5. Use the clocks once `locked` is 1 (and `trim_done`, where the trim runs).

**What the status bits ask of software.**

| bit | the IP's state | software |
|---|---|---|
| `locked` = 1 | the loop is in lock, the reference present | use the clocks |
| `lock_lost` = 1 | a loss of lock happened (sticky) | with CTRL.relock = 1 the IP is already searching again: wait for `locked`; with relock = 0 it is in LOST (loop closed, no lock claimed): write CTRL.start = 0, then 1. Clear the bit by writing STATUS = 0x2 |
| `cal_fail` = 1 | N × 250 MHz is outside the ring's reach at this corner; the loop is held open at VDD/2 (FAIL) | check N and the reference's frequency; write CTRL.start = 0, then start again |
| `ring_fail` = 1 | the ring gave no edge twice (FAIL) | check the supply; start again; a repeat is a hardware fault |
| `lock_fail` = 1 | no lock within 4096 cycles (FAIL) | start again; a repeat points at the reference (frequency, jitter) or the supply |
| `trim_fail` = 1 (with `trim_done`) | the corrector's range is used up; the mean of the two passes is loaded | the duty cycle of `ck_wr` is not trimmed to its row |
| `trim_done` = 1 | the trim's code is loaded (TRIM register) | none |

**Changing N.** Write NDIV, then CTRL.start = 0 and CTRL.start = 1 (with relock and trim_en as
wanted). A new N written while locked is not applied on its own (section 6).

**Power-down.** Write CTRL.start = 0: the IP returns to IDLE (`en` low, the hold off, the loop open).

## 9. Plots

![tuning curves at tt](img/tuning_tt.png)

*Tuning curves of the eight bands at tt: the ring with its regulator, phase buffers and their
loads, frequency against vc over 0.20 to 0.50 V (`ring` bench, schematic; the CI run of
2026-12-22, SIGNOFF OPEN, recorded in the README's results). The shaded bands mark the output
range 2.0 to 3.25 GHz and the vc window.*

![lock transient at tt](img/lock_tt.png)

*Lock transient at tt: the whole transistor loop from its preset start (−662 ppm, +100 ps phase
step), the PFD's phase error and vc at each reference edge, with the fitted model's trajectory
from the same start (`loop` bench, schematic, and the model; the same CI run).*

Phase noise by source: section 5 (model, estimated).

![the controller's routed layout](img/ctrl_layout.png)

*The controller's routed layout through the kit's stock OpenROAD flow (asap7 standard cells,
25.9 × 25.9 µm die, 1,763 cells; `make flow` then `make flow-plot`, the same configuration as the
`flow` bench; routed layout of the standard cells, its timing from the layout's extracted
parasitics).*

## 10. Not built, not met

Parts of the design review's third reading (R20 to R25) not built or not met, with what they mean for a user
(the design review, findings R20 to R25, from that review's schematic runs):
- R20: the gate's off state is built (`gate_en`), but its rows, judged from t = 0 at a 1 ns and a
  1 µs supply ramp with gate to body counted where a device has no channel, are not met: the P
  half's connect switches reach 1.5 to 1.85 VDD gate to well, and a 1 ns ramp forward-biases a p+
  source by 150 to 220 mV (section 4); a 1 µs ramp still reads 110 to 150 mV, so no ramp rate
  shown here keeps the gate within its rules. At a stop (CTRL.start = 0 from a running loop) or a
  relock the gate's park does not complete at a high vf: the design review of this change read up to
  1.42 VDD and 280 mV of forward bias for up to 300 ns, and a parked current of 2.6 to 17 µA
  afterwards; in LOST the gate keeps refreshing with vf free.
- R21: the regulator's supply rejection (section 8) and its clamp (R9: the divider misses at
  ss_cold at 1.1 times the ring's top).
- R22: an N written while locked is not applied (section 6).
- R24: the quadrature row is met (section 4) with the buffers' biased tail and the quadrature
  buffers at four times, at ss_cold by 0.004 degree; their tail current follows the bias's V/R
  (-22 % at ss_hot, +39 % at ff_hot), and the eight buffers draw 3.3 mW at tt.
- R25: the reach check moves vf and C2 as well as vc, so the loop closes from a frequency step
  after it; the search may end in band 6 or 7 at ss_cold and ss_hot for N = 12.

The duty trim is characterised at 3.0 GHz only, with the ±6 % distortion applied at the
corrector's input (the `dcc` bench: an ideal clock through a kit BUFx2). The design review of this
change found, in its own schematic runs (seeds 1 to 8, the bench's chains), that:
- at 2.0 to 2.5 GHz at ff_cold and ff_hot the corrector's end codes no longer reach 50 % for a
  44 % or 56 % input (worst 48.3 and 51.0 % at 2.0 GHz): the trim ends with `trim_fail` and up
  to 1.7 % error (`dcc-range-frequency`);
- the 225° phase buffer ahead of the corrector gives 45.2 to 47.7 % from ideal 50 % taps, so a
  −6 % distortion at the taps reaches the corrector as about 41 %, which the worst seed trims only
  to 47.4 % at ff (`dcc-bench-source`).
Every open item of the run's pending list:

<!-- datasheet:open -->
