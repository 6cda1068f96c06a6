# ======================================================================
# unrouted.tcl  Count signal nets left without wires
# ======================================================================

# The stock flow stops at an unrouted net without counting it. The count
# is written out so that the run script reads a number, not a silence.
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net isSpecial] || [$net getSigType] in {POWER GROUND} } {
    continue
  }
  set terminals [expr { [llength [$net getITerms]] + [llength [$net getBTerms]] }]
  if { $terminals >= 2 && [$net getWire] eq "NULL" } {
    incr unrouted
  }
}

set report [open $::env(REPORTS_DIR)/6_unrouted_nets.rpt w]
puts $report "unrouted_nets = $unrouted"
close $report
