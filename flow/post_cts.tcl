# The port budgets name a register at the tree's mean arrival, so the SDC is read again now that the
# tree is built, and timing is repaired against it.
set ::clock_tree_built 1
source $::env(SAR_LOGIC_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
