# ----------------------------------------------------------------------
# post_cts.tcl  Timing repair once the clock tree is built
# ----------------------------------------------------------------------

# SDC_FILE is unset at this stage, so the path comes as LUMEN_SDC. Read
# again, the SDC counts the port delays from the tree's mean arrival.
set ::clock_tree_built 1
source $::env(LUMEN_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
