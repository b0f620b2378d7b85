# Repair timing on the built tree

set ::clock_tree_built 1
source $::env(STEER_LOGIC_SDC)
repair_timing_helper
detailed_placement
