# port delays against the built tree, then the repair that the stage skipped
set ::clock_tree_built 1
source $::env(HAZWAKE_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
