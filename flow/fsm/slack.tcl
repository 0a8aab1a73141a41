# slack.tcl: worst setup and hold slack of the routed sar_fsm at one corner (OpenROAD).
# Env: FSM_ROOT (the project), FSM_RESULTS (the flow's results), CORNER (slow or fast).
# One corner a session, so no generated latency mixes corners. Prints
#   setup_slack_CORNER_ns = X and hold_slack_CORNER_ns = Y
# and fails when anything is missing or no path is timed.

set corner $::env(CORNER)
set libs {slow sg13g2_stdcell_slow_1p08V_125C.lib fast sg13g2_stdcell_fast_1p32V_m40C.lib}
if { ![dict exists $libs $corner] } {
  error "slack.tcl: unknown corner '$corner'"
}
set results $::env(FSM_RESULTS)
foreach f [list $results/6_final.odb $results/6_final.spef] {
  if { ![file readable $f] } {
    error "slack.tcl: no $f"
  }
}

read_db $results/6_final.odb
read_liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/[dict get $libs $corner]
read_sdc $::env(FSM_ROOT)/flow/fsm/constraint.sdc
set_propagated_clock [all_clocks]
# The routed parasitics, as the flow's final report extracted them.
read_spef $results/6_final.spef
# The sign-off derate (the SDC sets it too): 5% on cell and net delays, early and late.
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# Every driven net annotated: only the tree builder's dummy loads (clkload*, no net on their
# outputs) may be left.
sta::with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
puts $annotation
set bare {}
foreach line [split $annotation "\n"] {
  set pin [string trim $line]
  if { [regexp {^\S+/\S+$} $pin] && ![string match clkload*/* $pin] } {
    lappend bare $pin
  }
}
if { ![regexp {Found 0 partially unannotated drivers} $annotation] || [llength $bare] } {
  error "slack.tcl: nets without parasitics at $corner: $bare"
}
if { [llength [all_clocks]] != 1 } {
  error "slack.tcl: [llength [all_clocks]] clocks defined, 1 expected"
}
puts "--- check_setup"
check_setup -verbose
puts "--- worst setup path"
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3
puts "--- worst hold path"
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 3
puts "--- clock-gate checks (GATE of each sg13g2_lgcp_1)"
report_checks -to [get_pins */GATE] -path_delay min_max -group_path_count 2 -digits 3
puts "--- slew, capacitance and fanout violators"
report_check_types -max_slew -max_capacitance -max_fanout -violators

foreach {kind minmax} {setup -max hold -min} {
  set slack [sta::worst_slack $minmax]
  # No timed path leaves the timer's infinity: that is no figure.
  if { ![string is double -strict $slack] || abs($slack) > 1e6 } {
    error "slack.tcl: no $kind path timed at $corner ($slack)"
  }
  puts [format "%s_slack_%s_ns = %.4f" $kind $corner $slack]
}
