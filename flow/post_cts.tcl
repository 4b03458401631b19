# The flow clears SDC_FILE before this step, so the SDC comes under its own
# name. Reading it again after the tree moves the port budgets onto the built
# clock, and the repair then sees the latencies that sign-off sees.
set ::clock_tree_built 1
read_sdc $::env(DURTRIM_SDC)
repair_timing_helper
detailed_placement
