# Slack of the routed encoder at one corner

read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef

# Read the SDC with the tree built, then the SPEF again for the port loads it sets
set ::clock_tree_built 1
read_sdc $::env(ENCODER_SDC_FILE)
read_spef $::env(RESULTS_DIR)/6_final.spef

# Report constraint gaps, slack and paths
puts "check_setup:"
check_setup -verbose
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_tns -digits 4
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

# Report the slew, load and fanout limits that are broken
puts "check_types:"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts [format "figure max_slew_violations %d" [sta::max_slew_violation_count]]
puts [format "figure max_capacitance_violations %d" [sta::max_capacitance_violation_count]]
puts [format "figure max_fanout_violations %d" [sta::max_fanout_violation_count]]

# Count the cells that the layout holds besides fill
set cells 0
set area 0.0
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  if {[$master getType] eq "CORE_SPACER"} continue
  incr cells
  set area [expr {$area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
}
puts [format "figure cells %d" $cells]
puts [format "figure registers %d" [llength [all_registers -cells]]]
puts [format "figure cell_area_um2 %.1f" $area]
