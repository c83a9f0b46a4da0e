# mirquad_ctrl: the flow bench's timer and checks on the final layout, one corner a session.
#   openroad -exit -no_init flow/sta.tcl   with in the environment:
#     MIRQUAD_ODB    the routed database (the flow's 6_final.odb)
#     MIRQUAD_SPEF   its extracted parasitics (the flow's 6_final.spef)
#     MIRQUAD_SDC    the constraints (flow/mirquad_ctrl.sdc)
#     MIRQUAD_LIBS   the corner's Liberty files, blank-separated
#     MIRQUAD_CORNER the corner's name (slow or fast), echoed for the parser with each
#                    Liberty file, so that a swapped list is caught
# Each answer is a line starting with `mirquad:`, which mirquad/flowreport.py reads; any Tcl error
# ends the session with a non-zero exit and no end line.

foreach v {MIRQUAD_ODB MIRQUAD_SPEF MIRQUAD_SDC MIRQUAD_LIBS MIRQUAD_CORNER} {
  if { ![info exists ::env($v)] || $::env($v) eq "" } {
    puts "mirquad: error $v is not set"
    exit 1
  }
}

puts "mirquad: corner $::env(MIRQUAD_CORNER)"
# one corner loaded alone: no other corner's arcs or latencies mix into its paths
foreach lib $::env(MIRQUAD_LIBS) {
  read_liberty $lib
  puts "mirquad: liberty $lib"
}
read_db $::env(MIRQUAD_ODB)
read_sdc $::env(MIRQUAD_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(MIRQUAD_SPEF)

# endpoints without a check would hide from the worst slack: check_setup lists them (and
# unclocked registers, loops, clocks that reach no register); it answers 1 when clean, and the
# parser fails on anything else
puts "mirquad: check_setup [check_setup -verbose]"

# worst setup and hold slack at the corner in seconds (SI, whatever the Liberty unit)
puts "mirquad: setup_slack_s [sta::worst_slack_cmd max]"
puts "mirquad: hold_slack_s [sta::worst_slack_cmd min]"

# the worst path of each kind, for the log
report_checks -path_delay max -format full_clock_expanded -digits 2
report_checks -path_delay min -format full_clock_expanded -digits 2
report_check_types -max_slew -max_capacitance -violators

# routing: signal nets with two or more terminals and no wire
set block [ord::get_db_block]
set unrouted 0
set checked 0
foreach net [$block getNets] {
  if { [$net isSpecial] } { continue }
  set type [$net getSigType]
  if { $type eq "POWER" || $type eq "GROUND" } { continue }
  set terms [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if { $terms < 2 } { continue }
  incr checked
  if { [$net getWire] eq "NULL" } {
    incr unrouted
    puts "mirquad: unrouted_net [$net getName]"
  }
}
puts "mirquad: nets $checked"
puts "mirquad: unrouted $unrouted"

# antennas on the routed wires
set ant [check_antennas]
puts "mirquad: antenna $ant"
puts "mirquad: end"
