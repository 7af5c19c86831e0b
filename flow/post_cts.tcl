# PORT DELAYS AGAINST THE BUILT TREE
set ::clock_tree_built 1
source $::env(LG_SDC_FILE)
estimate_parasitics -placement

# REPAIR
repair_timing_helper
detailed_placement
check_placement -verbose
