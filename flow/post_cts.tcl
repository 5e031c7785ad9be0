# Repair after the clock tree

# Source the SDC again so that the word-side budgets take the built tree's
# mean arrival (SDC_FILE is no longer set at this stage)
set ::clock_tree_built 1
source $::env(WENDQS_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
