# Timing repair after the tree

# Read the SDC again with the tree built, so the port budgets count from the
# registers' mean clock arrival
set ::clock_tree_built 1
source $::env(CONTROLLER_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
