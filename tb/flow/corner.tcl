read_liberty $::env(CORNER_LIB)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# REPORTS
report_parasitic_annotation -report_unannotated
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators
check_setup -verbose

# FIGURES
# OpenSTA returns infinity when no path is timed, and the parser refuses it.
set setup [sta::time_sta_ui [sta::worst_slack_cmd max]]
set hold [sta::time_sta_ui [sta::worst_slack_cmd min]]
set antennas [check_antennas]

set cells 0
foreach inst [[ord::get_db_block] getInsts] {
  if { [[$inst getMaster] getType] != "CORE_SPACER" } {
    incr cells
  }
}

puts "CORNER $::env(CORNER) setup_slack_ns $setup hold_slack_ns $hold antenna_nets $antennas cells $cells"
