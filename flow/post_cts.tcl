# Timing repair after the clock tree

# Read the constraints again, so port delays count from the built tree
set ::clock_tree_built 1
read_sdc $::env(BILOWA_SDC)

repair_timing_helper

detailed_placement
check_placement -verbose
