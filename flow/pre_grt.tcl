# Before global routing (the flow's PRE_GLOBAL_ROUTE_TCL): a diode on the net of every input port but clk250, beside
# the port's buffer (the placer puts it on the nearest free site). That wire runs from the die's edge to the
# buffer's gate with nothing but the diode to drain it. In a run without these diodes the only nets that broke the
# antenna rule after detailed routing, the repair at global routing having passed them, were three input ports'
# (d[0], d[9], d[15]); each cost a diode and a second detailed route, pin access and all. With them, of two runs,
# one port's net broke it in one (d[7], its diode five rows from its buffer), and one other net in each.
# clk250, the root of its clock tree, is left as built.
set block [ord::get_db_block]
set diode [[ord::get_db] findMaster sky130_fd_sc_hd__diode_2]
set_placement_padding -global -left $::env(CELL_PAD_IN_SITES_DETAIL_PLACEMENT) \
  -right $::env(CELL_PAD_IN_SITES_DETAIL_PLACEMENT)
set added 0
foreach bterm [$block getBTerms] {
  if { [$bterm getIoType] ne "INPUT" || [$bterm getName] eq "clk250" } { continue }
  set net [$bterm getNet]
  foreach iterm [$net getITerms] {
    set gate [$iterm getInst]
    set inst [odb::dbInst_create $block $diode "port_diode_$added"]
    $inst setLocation {*}[$gate getLocation]
    $inst setPlacementStatus PLACED
    [$inst findITerm DIODE] connect $net
    incr added
  }
}
global_connect
detailed_placement
check_placement -verbose
puts "Port diodes added: $added"
