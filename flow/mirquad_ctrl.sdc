# mirquad_ctrl: timing constraints (asap7: times in ps, capacitance in fF).
# Read by the flow at every step and by the flow bench's timer on the final layout, one corner at
# a time. The design names of the crossings' flops are the synthesised ones (flat, '.' between
# instance levels), so each pattern below matches the flops of one synchroniser.

# ---- clocks --------------------------------------------------------------------------------
# refclk: the 250 MHz reference; the whole controller, the APB3 slave included, runs on it
create_clock -name refclk -period 4000 [get_ports refclk]

# div_clk: the divider's output, asynchronous to refclk (no phase relation before lock, and none
# that the logic relies on after). Locked, it runs at the reference frequency, but the divider-edge
# counter and the reference check (refmon) must count right at any rate the ring can make while
# the search, the reach check or the acquisition move it: the ring's top over the five corners is
# 9.40 GHz (ff_cold, the divider bench), over the smallest N = 8 that is 1.18 GHz, and with the 10 %
# that the design review's R9 keeps above the ring's top, 1.29 GHz. 750 ps (1.33 GHz) covers it.
create_clock -name div_clk -period 750 [get_ports div_clk]

# ---- on-chip variation: a 5 % derate, early and late, on cells and nets ----------------------
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05

# ---- ports: drive and load ------------------------------------------------------------------
# every input driven by a kit BUFx2 (the SoC's or the analog core's last gate), every output loaded
# by 2 fF (a kit gate's input, about 0.6 fF, and some 10 um of wire to it)
set data_in [get_ports {psel penable pwrite paddr[*] pwdata[*] dcd_out rst_n}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $data_in
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [get_ports {refclk div_clk}]
set_load 2 [all_outputs]

# ---- ports: APB3 (refclk) -----------------------------------------------------------------
# The master's flops run on refclk too. Its clock-to-output and wires take up to 30 % of the
# period (1200 ps) at the slave's inputs, and its wires and setup 30 % at the slave's outputs, so
# the slave's own paths get the middle 40 % (1600 ps) where they run port to port: PRDATA and
# PSLVERR are decoded combinationally from the access phase's PADDR, PWRITE and PENABLE (zero wait
# states). Hold: at least 0 ps at the inputs (a master flop right at the port), and the master's
# hold time taken as 0 at the outputs.
set apb_in [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set_input_delay -clock refclk -max 1200 $apb_in
set_input_delay -clock refclk -min 0    $apb_in
# outputs to the master and the SoC (read data, response, status), the same budget
set soc_out [get_ports {prdata[*] pready pslverr locked lock_lost cal_fail ring_fail lock_fail
                        trim_fail trim_done}]
set_output_delay -clock refclk -max 1200 $soc_out
set_output_delay -clock refclk -min 0    $soc_out

# ---- ports: the analog core ----------------------------------------------------------------
# Every control to the core is a refclk flop's output, acted on as a level (band and pump codes,
# switches, enables, the trim code, the detector's clock and chop). The wires to the core and the
# levels' settling there get half a reference period: the core's next use of a changed control is
# at the following reference edge (the PFD, the pump's enable) or far later (the band's settle,
# the trim's 96-cycle step). Hold: 0.
set core_out [get_ports {en gate_en band[*] icp[*] nsel[*] hold hsel[*] close cp_en ring_rst trim[*]
                         dcd_clk dcd_chop}]
set_output_delay -clock refclk -max 2000 $core_out
set_output_delay -clock refclk -min 0    $core_out

# ---- crossings and asynchronous inputs ----------------------------------------------------
# No set_clock_groups: a clock group (or a full false path) would remove the crossings' bound as
# well. Each crossing instead gets a datapath-only bound (clock latencies ignored) of one div_clk
# period, 750 ps, and no hold check; the rest of each synchroniser's period is left to resolve a
# metastable first flop. For the Gray count the bound also keeps the bits' skew under one count
# period, so a sample reads the old or the new count, never a mix. Paths between the two clocks
# other than these would be timed as synchronous ones (none is in the design: every crossing goes
# through a synchroniser, the controller's header lists them).
set cdc_max 750

# dcd_out and rst_n have no clock of their own: refclk at 0 ps is named for the timer only (so
# that check_setup finds every input and endpoint constrained); each one's bound below replaces
# the clock's requirement on every path from it
set_input_delay -clock refclk 0 [get_ports {dcd_out rst_n}]

# divider count (div_clk, Gray code) into refclk: u_cnt_sync's first flops (falling refclk edge).
# Synthesis merges gray[7] with bin[7] (equal registers), so the sources are named by clock.
set cnt_sync [get_pins {u_cnt_sync.meta*/D}]
set_max_delay -ignore_clock_latency $cdc_max -from [get_clocks div_clk] -to $cnt_sync
set_false_path -hold -from [get_clocks div_clk] -to $cnt_sync

# reference check: refclk/2 (tog, falling refclk edge) into the div_clk domain
set tog_sync [get_pins {u_refmon.u_tog_sync.meta*/D}]
set_max_delay -ignore_clock_latency $cdc_max -from [get_clocks refclk] -to $tog_sync
set_false_path -hold -from [get_clocks refclk] -to $tog_sync

# reference check: ref_lost (div_clk) into refclk through u_lost_sync, and straight to the
# `locked` pin (locked_q AND NOT ref_lost, so the pin falls while the reference is missing)
set lost_sync [get_pins {u_lost_sync.meta*/D}]
set_max_delay -ignore_clock_latency $cdc_max -from [get_clocks div_clk] -to $lost_sync
set_false_path -hold -from [get_clocks div_clk] -to $lost_sync
# (OpenSTA counts the port's output delay inside a set_max_delay to it: the bound is the 750 ps
# plus the pin's 1200 ps output delay)
set_max_delay -ignore_clock_latency [expr {$cdc_max + 1200}] -from [get_clocks div_clk] \
  -to [get_ports locked]
set_false_path -hold -from [get_clocks div_clk] -to [get_ports locked]

# dcd_out: the duty detector's latch (clocked by dcd_clk, a refclk/4 pulse train) into refclk
# through u_dcc_trim.u_dcd_sync; asynchronous to refclk's edges by design
set dcd_sync [get_pins {u_dcc_trim.u_dcd_sync.meta*/D}]
set_max_delay -ignore_clock_latency $cdc_max -from [get_ports dcd_out] -to $dcd_sync
set_false_path -hold -from [get_ports dcd_out]

# rst_n: the SoC's reset, asynchronous; it only reaches the reset pins of the two reset
# synchronisers (refclk: u_rst_sync, div_clk: u_divcount.u_rst_sync), which assert at once and
# release on their own clock
set_max_delay -ignore_clock_latency $cdc_max -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
