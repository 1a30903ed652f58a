# Fill goes in before detailed routing, so the router's own check covers it.
filler_placement $::env(FILL_CELLS)
check_placement
