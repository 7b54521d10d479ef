# ==============================================================================
# corner_slack.tcl  Worst setup and hold slack at each corner
# ==============================================================================

# Runs after the final report, with the extracted parasitics loaded. Each
# line gives the corner, the check and the worst slack in ns.
set report_file $::env(REPORTS_DIR)/6_corner_slack.rpt
set report [open $report_file w]

foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        set paths [find_timing_paths -scenes $corner -path_delay $delay \
                       -group_path_count 1 -sort_by_slack]
        if {[llength $paths] == 0} {
            error "corner_slack: no $check paths at corner $corner"
        }
        set worst [get_property [lindex $paths 0] slack]
        puts $report [format "%-6s %-6s %.4f" $corner $check $worst]
    }
}

close $report
puts "Corner slack written to $report_file"
