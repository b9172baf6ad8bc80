set ::clock_tree_built 1
source $::env(BOWFIN_SDC)
repair_timing_helper
detailed_placement
