# Slack of the routed logic at each corner

foreach name {RESULTS_DIR REPORTS_DIR SDC_PATH SLOW_LIB_FILES FAST_LIB_FILES} {
    if {![info exists ::env($name)]} {
        puts "missing environment variable $name"
        exit 1
    }
}

# Read the final database with its extracted parasitics
define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_PATH)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# Write one line for each check and corner
set report [open $::env(REPORTS_DIR)/mislope_slack.rpt w]
foreach corner {slow fast} {
    foreach {check min_max} {setup max hold min} {
        set slack [sta::worst_slack -corner $corner -$min_max]
        puts $report [format "%s_slack_%s_ns = %.4f" $check $corner $slack]
    }
}
close $report
puts "wrote $::env(REPORTS_DIR)/mislope_slack.rpt"

# Keep the worst paths for reading
report_checks -path_delay max -scenes slow -format full_clock > $::env(REPORTS_DIR)/mislope_setup_path.rpt
report_checks -path_delay min -scenes fast -format full_clock > $::env(REPORTS_DIR)/mislope_hold_path.rpt
