# the flow has dropped SDC_FILE by now, so the constraints come under a name of their own
set ::clock_tree_built 1
source $::env(COUNTER_SDC)
repair_timing_helper
detailed_placement
