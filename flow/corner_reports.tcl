# ------------------------------------------------------------------------------
# corner_reports.tcl    Worst paths of each corner after routing
# ------------------------------------------------------------------------------

foreach corner $::env(CORNERS) {
    foreach delay {max min} {
        report_checks -path_delay $delay -scenes $corner -format json \
            > $::env(REPORTS_DIR)/6_${corner}_${delay}.json
    }

    # Register to register alone, apart from the port budgets
    report_checks -path_delay max -scenes $corner -from [all_registers] -to [all_registers] \
        -format json > $::env(REPORTS_DIR)/6_${corner}_internal.json
}
