# Slack at each library corner

# Write the worst slack of each path group, one corner at a time
# The flow's own metrics give only the worst over all corners, so each corner is reported apart here.
set slack_report $::env(REPORTS_DIR)/6_corner_slack.rpt
set path_report $::env(REPORTS_DIR)/6_corner_paths.rpt
file delete $slack_report $path_report

foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        set channel [open $slack_report a]
        puts $channel "corner $corner $check"
        close $channel
        report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $slack_report
        report_checks -path_delay $delay -scenes $corner -format full_clock_expanded -digits 4 >> $path_report
    }
}
