# SLACK AT EACH CORNER
# The final report has the routed design, its extracted SPEF and both corners loaded here.
set out [open $::env(REPORTS_DIR)/6_kohva_checks.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check side} {setup max hold min} {
    set slack [sta::worst_slack_scene [sta::find_scene $corner] $side]
    puts $out [format "%s %s %.4f" $check $corner [sta::time_sta_ui $slack]]
  }
}

# ANTENNAS
puts $out "antenna_nets [check_antennas]"

# UNROUTED NETS
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} continue
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
  if {[$net getWire] eq "NULL"} { incr unrouted }
}
puts $out "unrouted_nets $unrouted"
close $out
