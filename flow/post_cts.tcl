# ----------------------------------------------------------------------------
# post_cts.tcl    timing repair after the clock tree
# ----------------------------------------------------------------------------

# The stock repair after the tree is skipped, because it runs before the
# port budgets follow the built tree. The constraints are read again here,
# where the flow no longer holds their path.
set ::clock_tree_built 1
source $::env(LOGIC_SDC)
repair_timing_helper
detailed_placement
