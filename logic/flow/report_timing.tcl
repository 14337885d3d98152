# Slack of the routed logic at each corner

# Write one line for each check and corner, from the final database and its parasitics
set report [open $::env(REPORTS_DIR)/mislope_slack.rpt w]
foreach corner $::env(CORNERS) {
    foreach {check min_max} {setup max hold min} {
        set slack [sta::worst_slack -corner $corner -$min_max]
        puts $report [format "%s_slack_%s_ns = %.4f" $check $corner $slack]
    }
}
close $report
puts "wrote $::env(REPORTS_DIR)/mislope_slack.rpt"

# Keep the worst paths for reading
report_checks -path_delay max -scenes slow -format full_clock \
    > $::env(REPORTS_DIR)/mislope_setup_path.rpt
report_checks -path_delay min -scenes fast -format full_clock \
    > $::env(REPORTS_DIR)/mislope_hold_path.rpt
