# PORT BUDGETS ON THE BUILT TREE
# ORFS has unset SDC_FILE by this stage, so the path comes as KOHVA_SDC.
set ::clock_tree_built 1
source $::env(KOHVA_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
