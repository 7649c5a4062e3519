# ==============================================================================
# timing.tcl  -  routed ts_cal timed at each corner
# ==============================================================================

# The flow's final step has read its extracted parasitics by now. Without
# them the slacks would rest on estimates, so the step stops instead.
set parasitics $::env(RESULTS_DIR)/6_final.spef
if {![file exists $parasitics]} {
    error "no routed parasitics at $parasitics"
}

foreach corner $::env(CORNERS) {
    foreach {check side} {setup max hold min} {
        report_checks -path_delay $side -corner $corner -digits 3 \
            > $::env(REPORTS_DIR)/6_timing_${check}_${corner}.rpt
    }
}
