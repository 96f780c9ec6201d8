# timing repair after the clock tree

# Read the constraints again now that the tree is built, so the port delays count from the registers' mean clock arrival
set ::clock_tree_built 1
source $::env(TALLY_CTRL_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
