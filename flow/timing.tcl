# DESIGN AT ONE CORNER
foreach lib $::env(TIMING_LIBS) {
  read_liberty $lib
}
read_db $::env(TIMING_ODB)
set ::clock_tree_built 1
read_sdc $::env(TIMING_SDC)
read_spef $::env(TIMING_SPEF)

# PATHS
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
check_setup -verbose

# FIGURES
puts "corner $::env(TIMING_CORNER)"
puts "setup_slack_ns [format %.4f [sta::worst_slack -max]]"
puts "hold_slack_ns [format %.4f [sta::worst_slack -min]]"
