# Repair after the tree, with port budgets from its mean arrival
set ::clock_tree_built 1
source $::env(ENCODER_SDC)
estimate_parasitics -placement

repair_timing_helper

detailed_placement
check_placement -verbose
