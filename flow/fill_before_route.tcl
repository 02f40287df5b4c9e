# ------------------------------------------------------------------------------
# fill_before_route.tcl    Filler cells ahead of detailed routing
# ------------------------------------------------------------------------------

# Fillers placed after routing can clash with its wires, so the router sees
# them in place.
filler_placement $::env(FILL_CELLS)
check_placement
