# Repair after the clock tree

# Read the constraints again with the tree in place
set ::clock_tree_built 1
source $::env(DASHER_SDC)

repair_timing_helper
detailed_placement
