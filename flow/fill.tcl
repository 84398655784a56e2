# fillers go in ahead of the detailed router, which then sees them
filler_placement $::env(FILL_CELLS)
check_placement
