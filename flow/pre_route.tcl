# ==============================================================================
# pre_route.tcl -- filler cells ahead of detailed routing
# ==============================================================================
# Fillers go in before detailed routing, so the router sees them and the
# filled rows stay clean.

filler_placement $::env(FILL_CELLS)
check_placement
