# Timing repair after the clock tree

# Read the constraints again with the tree built, then repair setup and hold at both corners
set ::clock_tree_built 1
read_sdc $::env(LNA_CTRL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
