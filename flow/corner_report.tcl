# Worst setup and hold slack of each corner, on the extracted parasitics
set report [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
set paths [file join $::env(REPORTS_DIR) 6_corner_paths.rpt]
file delete -force $report $paths

set handle [open $report w]
foreach corner $::env(CORNERS) {
    puts $handle "corner $corner"
    puts $handle [format "worst slack max %.4f" [sta::worst_slack -corner $corner -max]]
    puts $handle [format "worst slack min %.4f" [sta::worst_slack -corner $corner -min]]
}
close $handle

foreach corner $::env(CORNERS) {
    set handle [open $paths a]
    puts $handle "corner $corner"
    close $handle
    report_checks -path_delay max -corner $corner -format full_clock_expanded >> $paths
    report_checks -path_delay min -corner $corner -format full_clock_expanded >> $paths
}
