# After the clock tree: read the constraints again so that port delays count from the tree's mean
# clock arrival, then repair setup and hold at both corners and legalise. The flow has unset
# SDC_FILE by this step, so the path comes as DRAWTUNE_SDC.
set ::clock_tree_built 1
source $::env(DRAWTUNE_SDC)
estimate_parasitics -placement
repair_timing_helper
source $::env(DRAWTUNE_PADDING)
detailed_placement
check_placement -verbose
estimate_parasitics -placement
