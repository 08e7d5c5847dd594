# ---------------------------------------------------------------------------
# flow_test.tcl  flow figures from known metrics
# ---------------------------------------------------------------------------

source [file join $::root flow ctrl_figures.tcl]

proc ::flow_case {name} {
    return [flow_figures::read_metrics [file join $::root tests cases $name]]
}

harness::case flow_figures_known {
    set figures [flow_figures::figures [flow_case flow_route.json] [flow_case flow_final.json]]
    harness::equal [dict get $figures violations] 6 "violations"
    harness::near [dict get $figures setup_slack_ns] -0.25 1e-9 "setup slack"
    harness::near [dict get $figures hold_slack_ns] 0.125 1e-9 "hold slack"
}

harness::case flow_figures_missing_hold {
    harness::fails {flow_figures::figures [flow_case flow_route.json] [flow_case flow_final_missing.json]} \
        "*finish__timing__hold__ws*" "a missing hold slack"
}

harness::case flow_figures_garbled {
    harness::fails {flow_case flow_final_garbled.json} "*not JSON*" "a garbled report"
}

harness::case flow_figures_fraction {
    harness::fails {flow_figures::figures [flow_case flow_route_fraction.json] [flow_case flow_final.json]} \
        "*not a count*" "a fractional count"
}

harness::case flow_figures_text {
    harness::fails {flow_figures::figures [flow_case flow_route.json] [flow_case flow_final_text.json]} \
        "*not a number*" "a slack in words"
}

harness::case flow_figures_no_file {
    harness::fails {flow_case flow_absent.json} "*no metrics*" "a missing report"
}
