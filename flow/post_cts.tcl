# Timing repair after the clock tree

# Read the SDC again so that the port delays count from the built tree
set ::clock_tree_built 1
read_sdc $::env(ENCODER_SDC_FILE)
estimate_parasitics -placement

# Repair setup and hold at both corners
repair_timing_helper
detailed_placement
check_placement -verbose
