# Slack and antenna check of the routed hc_logic, for openroad -exit -no_init
# Needs RESULTS_DIR, SLOW_LIB_FILES and FAST_LIB_FILES in the environment.

set results $::env(RESULTS_DIR)

define_corners slow fast
foreach corner {slow fast} {
  foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $lib
  }
}
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The flow extracts one set of parasitics, which both corners read.
foreach corner {slow fast} {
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
check_setup -verbose

# antenna rule on the final database
puts "final_antenna_nets = [check_antennas]"
