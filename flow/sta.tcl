# The routed design's timing at one corner, or its power at typical, in one OpenROAD session (OpenSTA inside).
# Environment: STA_CORNER (slow, fast or typical), STA_LIBERTY, STA_ODB, STA_SPEF, STA_SDC and STA_REPORT, the file
# written here with one section a report, each headed '== NAME'. flow/figures.py reads the figures from it.
# Any error stops the session with a non-zero exit (openroad -exit).

foreach name {STA_CORNER STA_LIBERTY STA_ODB STA_SPEF STA_SDC STA_REPORT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} { error "sta.tcl: $name is not set" }
}
set corner $::env(STA_CORNER)
set report [open $::env(STA_REPORT) w]

proc section {name command} {
  sta::redirect_string_begin
  uplevel #0 $command
  set text [sta::redirect_string_end]
  puts $::report "== $name"
  puts $::report $text
  flush $::report
}

read_liberty $::env(STA_LIBERTY)
read_db $::env(STA_ODB)
# The SDC after the tree and the parasitics: at_mean_arrival measures the built tree, and the SPEF is read again
# after the SDC's set_load (a load set after the SPEF is timed wrongly until it is read again).
read_spef $::env(STA_SPEF)
set ::clock_tree_built 1
source $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(STA_SPEF)

section "corner" {puts "corner $corner liberty [file tail $::env(STA_LIBERTY)]"}
section "check_setup" {check_setup -verbose}
section "clocks" {report_clock_properties}

if {$corner eq "typical"} {
  # ACTIVITY for the power at the word rate. d carries PRBS decisions: each bit changes in half of clk250's
  # periods (0.5 transitions per 4 ns period). cmp changes twice per 16-period calibration frame at most (0.125
  # per clk125 period). The register port, rst_n and bias_ok are static in traffic. OpenSTA propagates the
  # activity through the logic and its registers from there.
  set_power_activity -input -activity 0.0
  set_power_activity -input_ports [get_ports {d[*]}] -activity 0.5 -clock [get_clocks clk250]
  set_power_activity -input_ports [get_ports cmp] -activity 0.125 -clock [get_clocks clk125]
  section "power" {report_power -digits 6}
} else {
  section "setup" {report_checks -path_delay max -group_path_count 1 -format full_clock_expanded -digits 4 \
                     -fields {slew cap fanout}}
  section "hold" {report_checks -path_delay min -group_path_count 1 -format full_clock_expanded -digits 4 \
                    -fields {slew cap fanout}}
  section "worst" {
    puts "setup [sta::format_time [sta::worst_slack_cmd max] 4]"
    puts "hold [sta::format_time [sta::worst_slack_cmd min] 4]"
  }
  section "area" {report_design_area}
  section "cells" {report_cell_usage}
}
close $report
