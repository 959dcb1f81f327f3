# Slack, design rules, constraint checks, antenna check and power of the routed hc_logic,
# for openroad -exit -no_init in the run folder. Needs RESULTS_DIR, SDC_FILE, SLOW_LIB_FILES,
# FAST_LIB_FILES and TYP_LIB_FILES in the environment.

set results $::env(RESULTS_DIR)

set corners {slow fast typical}
define_corners {*}$corners
foreach corner $corners {
  set libs [expr {$corner eq "typical" ? "TYP_LIB_FILES" : "[string toupper $corner]_LIB_FILES"}]
  foreach lib $::env($libs) {
    read_liberty -corner $corner $lib
  }
}
read_db $results/6_final.odb

# The project's constraints rather than the flow's 6_final.sdc, which the flow writes from
# what it matched: a port pattern that matches nothing is only a warning while reading.
puts "constraints begin"
read_sdc $::env(SDC_FILE)
puts "constraints end"
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The flow extracts one set of parasitics, which every corner reads.
foreach corner $corners {
  read_spef -corner $corner $results/6_final.spef
}

# worst paths, for the log
foreach corner {slow fast} {
  report_checks -path_delay max -corner $corner -format full_clock_expanded
  report_checks -path_delay min -corner $corner -format full_clock_expanded
}
report_check_types -max_slew -max_capacitance -max_fanout -violators

foreach corner {slow fast} {
  puts "setup_slack_${corner}_ns = [sta::worst_slack -max -corner $corner]"
  puts "hold_slack_${corner}_ns = [sta::worst_slack -min -corner $corner]"
}

# Design rules from the Liberty. OpenROAD 26Q2 crashes counting fanout violations when no
# max_fanout is set, so the Liberty's default_max_fanout of 8 is set again here.
set_max_fanout 8 [current_design]
puts "max_slew_violations = [sta::max_slew_violation_count]"
puts "max_capacitance_violations = [sta::max_capacitance_violation_count]"
puts "max_fanout_violations = [sta::max_fanout_violation_count]"

# every check of check_setup: unconstrained endpoints, unclocked flops, inputs and outputs
# without delay, loops, clocks that meet, generated clocks
set issues 0
foreach check [sta::check_timing_cmd 1 1 1 1 1 1 1] {
  puts "setup issue: [lindex $check 0]"
  foreach object [lrange $check 1 end] {
    puts "  $object"
  }
  incr issues [expr {max(1, [llength $check] - 1)}]
}
puts "setup_issues = $issues"

# antenna rule on the final database
puts "final_antenna_nets = [check_antennas]"

# Power at typical and 10 MHz with the comparator toggling as at 4 uA, a count every 2.5
# clocks, and the other inputs still. OpenSTA propagates the activity through the logic.
set_power_activity -input -activity 0
set_power_activity -input_ports comp -activity 0.8
report_power -corner typical
report_power -corner typical -format json > power_design.json
report_power -corner typical -instances [get_cells *] -format json > power_cells.json
