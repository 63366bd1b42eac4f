# ----------------------------------------------------------------------------------------------
# fill.tcl              filler cells ahead of detailed routing
# ----------------------------------------------------------------------------------------------
# Fillers go in before detailed routing, so that the router sees their rails; placed after it,
# as the stock flow does, they can break spacing rules. No decap cells are used.
filler_placement $::env(FILL_CELLS)
check_placement
