# ORFS has unset SDC_FILE by this step, so the path comes as COUNTER_SDC.
# The SDC is read again to set the port budgets against the built tree.
set ::clock_tree_built 1
source $::env(COUNTER_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
