# ============================================================================
# fill_before_route.tcl : filler cells ahead of detailed routing
# ============================================================================

# Fillers go in before detailed routing, so the router's own DRC report
# covers them. The stock fill step afterwards finds no gap left.
filler_placement $::env(FILL_CELLS)
check_placement
