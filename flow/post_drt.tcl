# After detailed routing (the flow's POST_DETAIL_ROUTE_TCL): the antenna repair that the flow makes after detailed
# routing (SKIP_ANTENNA_REPAIR_POST_DRT is set in config.mk), made here so that a route after a repair runs its own
# pin access. The first detailed route takes the access points that the global route step's pin access stored in
# the database (-no_pin_access in DETAILED_ROUTE_ARGS); a diode inserted here has no preferred one, and a route
# with -no_pin_access after one was inserted stopped the router (an assertion in its guide processing). So each
# route after a repair computes them anew, for every cell, as the flow's own loop does.
set reroute_args {}
foreach arg $::env(DETAILED_ROUTE_ARGS) {
  if { $arg ne "-no_pin_access" } { lappend reroute_args $arg }
}
proc reroute { reroute_args } {
  detailed_route -output_drc $::env(REPORTS_DIR)/5_route_drc.rpt -output_maze $::env(RESULTS_DIR)/maze.log \
    {*}$reroute_args
}
set repairs 0
if { [repair_antennas] } {
  reroute $reroute_args
  incr repairs
  while { [check_antennas] && $repairs < $::env(MAX_REPAIR_ANTENNAS_ITER_DRT) } {
    repair_antennas
    reroute $reroute_args
    incr repairs
  }
}
puts "Antenna repairs after detailed routing: $repairs"
