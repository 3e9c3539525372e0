# ==============================================================================
# post_cts.tcl -- timing repair on the built clock tree
# ==============================================================================
# The stock step repairs timing before the SDC sees the tree. The SDC is read
# again with the clock propagated, so the repair works on the real latencies.
# The flow has unset SDC_FILE by this step, so the path comes as DECODER_SDC.

set ::clock_tree_built 1
source $::env(DECODER_SDC)

repair_timing_helper
detailed_placement
