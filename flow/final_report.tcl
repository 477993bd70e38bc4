# worst slack of each timing corner, appended to the final report
set filename $::env(REPORTS_DIR)/6_finish.rpt
foreach corner $::env(CORNERS) {
  foreach side {max min} {
    set title "finish report_checks -path_delay $side -scenes $corner"
    set report [open $filename a]
    puts $report "\n=========================================================================="
    puts $report $title
    puts $report "--------------------------------------------------------------------------"
    close $report
    report_checks -path_delay $side -scenes $corner -format slack_only -digits 4 >> $filename
  }
}
