# one Liberty corner a session, so no corner's arcs or latencies mix with the other's
foreach lib $::env(TIMING_LIBS) {
  read_liberty $lib
}
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# parasitics extracted afresh from the routed layout
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TIMING_RCX)
write_spef $::env(TIMING_SPEF)
read_spef $::env(TIMING_SPEF)

puts "---- units"
report_units
puts "---- check_setup"
check_setup -verbose
puts "---- worst slack"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_tns -digits 4
puts "---- power"
report_power
puts "---- area"
report_design_area
set block [ord::get_db_block]
set core [$block getCoreArea]
set micron [$block getDbUnitsPerMicron]
puts [format "core area %.4f um^2" [expr double([$core dx]) * [$core dy] / $micron / $micron]]
report_cell_usage
puts "---- setup paths"
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 4
puts "---- hold paths"
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 4
puts "---- end"
