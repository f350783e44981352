# TIMING REPAIR AFTER THE TREE
# The flow's own repair after the tree is skipped, since the port budgets move with the tree: the SDC is read again
# with the tree built, and the repair runs against that.
set ::clock_tree_built 1
read_sdc $::env(ORCDQS_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
