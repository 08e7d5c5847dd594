# ---------------------------------------------------------------------------
# untrimmed.tcl  full scale at nominal codes, one mismatch sample
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] fixture.tcl]

proc main {} {
    fixture::start "Vsrc    src    0 dc 0 ac 1"
    fixture::apply [dict create ratio [lrepeat 6 $trim::ratio_nominal] gain $trim::gain_nominal]
    set first [dict get [fixture::setting_figures 0] delay_4g]
    set last [dict get [fixture::setting_figures 12] delay_4g]
    fixture::figure full_scale_ps [expr {($last - $first) * 1e12}]
    fixture::stop
}

fixture::run_if_main [info script] untrimmed
