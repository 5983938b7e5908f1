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

    # Enables of the clock gates, setup and hold
    set gates [get_cells -hierarchical -filter "ref_name == sg13g2_lgcp_1"]
    if {[llength $gates] > 0} {
        set enables [get_pins -of_objects $gates -filter "name == GATE"]
        foreach delay {max min} {
            report_checks -path_delay $delay -scenes $corner -to $enables -format json \
                > $::env(REPORTS_DIR)/6_${corner}_gating_${delay}.json
        }
    }
}
