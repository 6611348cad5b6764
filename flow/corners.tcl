# sar: end of the stock flow's final report (POST_FINAL_REPORT_TCL), in its session: routed, RCX parasitics
# read, clocks propagated, the SDC's 5% derate in force. Writes reports/.../6_corners.rpt: each corner's
# worst setup (max) and hold (min) slack, then that corner's worst paths, for flow/run.sh to read.
set rpt $::env(REPORTS_DIR)/6_corners.rpt
set f [open $rpt w]
foreach corner $::env(CORNERS) {
  foreach side {max min} {
    puts $f [format "corner %s worst slack %s %.4f" $corner $side [sta::worst_slack -corner $corner -$side]]
  }
}
close $f
foreach corner $::env(CORNERS) {
  report_checks -corner $corner -path_delay min_max -format full_clock_expanded -digits 4 >> $rpt
}
