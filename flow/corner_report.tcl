# ==================================================================================================
# corner_report.tcl   Routed timing at each corner, after the final report
# ==================================================================================================

# Runs in the flow's final step with the extracted parasitics and the derated SDC loaded. Each
# corner gets its own sections because the flow's own report gives the worst over both. The
# annotation check comes first, since a net that the SPEF misses is timed without its wires.

set report $::env(REPORTS_DIR)/6_corners.rpt
set handle [open $report w]
close $handle

proc corner_section { report title } {
    set handle [open $report a]
    puts $handle "\n=========================================================================="
    puts $handle $title
    puts $handle "--------------------------------------------------------------------------"
    close $handle
}

corner_section $report "parasitics"
report_parasitic_annotation -report_unannotated >> $report

foreach corner $::env(CORNERS) {
    corner_section $report "corner $corner setup"
    report_checks -path_delay max -scenes $corner -sort_by_slack -digits 4 >> $report

    corner_section $report "corner $corner hold"
    report_checks -path_delay min -scenes $corner -sort_by_slack -digits 4 >> $report
}
