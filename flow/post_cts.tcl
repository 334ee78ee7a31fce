# timing repair against the built tree

# The port budgets follow the tree, so the constraints are read again once it exists.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
