# Diodes need free sites, and the fillers fill every one, so they come out for each repair and go
# back in before the router runs again.
set antenna_passes 0
while {[check_antennas] && $antenna_passes < $::env(MAX_REPAIR_ANTENNAS_ITER_DRT)} {
  remove_fillers
  repair_antennas
  filler_placement $::env(FILL_CELLS)
  check_placement
  # the same arguments as detail_route.tcl's own run
  detailed_route {*}$::all_args
  incr antenna_passes
}
