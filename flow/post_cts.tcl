# TIMING REPAIR ON THE BUILT TREE
# The SDC is read again so that the port delays and the propagated clock
# apply to the tree as built.
set ::clock_tree_built 1
source $::env(BIETRA_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
