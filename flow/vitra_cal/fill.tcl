# Fill cells ahead of detailed routing

# Place the fillers before the router runs
# The router then sees them, and the flow's own fill step after routing finds no gap left.
filler_placement $::env(FILL_CELLS)
check_placement
