# timing repair once the tree is built

# SDC_FILE is no longer set at this stage, so the path comes under our own name.
set ::clock_tree_built 1
source $::env(WOLQUAD_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
