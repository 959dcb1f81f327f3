# Power of the synthesised hc_logic that the power bench runs at transistor level, at typical
# with the activity of slack.tcl's power report, for openroad -exit -no_init in the run
# folder. Needs NETLIST, SDC_FILE, TYP_LIB_FILES and LEF_FILES in the environment.

# OpenROAD reads a netlist only with a technology
foreach lef $::env(LEF_FILES) {
  read_lef $lef
}
foreach lib $::env(TYP_LIB_FILES) {
  read_liberty $lib
}
read_verilog $::env(NETLIST)
link_design hc_logic
read_sdc $::env(SDC_FILE)

set_power_activity -input -activity 0
set_power_activity -input_ports comp -activity 0.8
report_power
report_power -format json > power_synth.json
