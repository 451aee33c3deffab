# ============================================================================
# post_cts.tcl -- timing repair once the clock tree is built
# ============================================================================
# The constraints are read again with the tree in place, so that repair sees
# propagated clocks and the same derates as the final report.
set ::clock_tree_built 1
source $::env(SEACROSS_SDC)

estimate_parasitics -placement
repair_timing_helper

set_placement_padding -global \
  -left $::env(CELL_PAD_IN_SITES_DETAIL_PLACEMENT) \
  -right $::env(CELL_PAD_IN_SITES_DETAIL_PLACEMENT)
detailed_placement
check_placement -verbose
