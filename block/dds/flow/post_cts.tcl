# The SDC's port budgets count from the mean clock arrival, which is known once the tree is built,
# so the SDC is read again here and the flow's own repair after the tree is skipped
# (SKIP_CTS_REPAIR_TIMING) in favour of this one. The flow unsets SDC_FILE by this step.
set ::clock_tree_built 1
source $::env(DDS_SDC_FILE)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
