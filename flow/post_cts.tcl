# Port budgets count from the built tree's mean arrival, so the SDC is read again before
# repair. The flow has unset SDC_FILE by this step.
set ::clock_tree_built 1
source $::env(CAL_SAR_SDC)
repair_timing_helper
detailed_placement
