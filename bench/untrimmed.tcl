# ---------------------------------------------------------------------------
# untrimmed.tcl  full scale at nominal codes, one mismatch sample
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] fixture.tcl]

proc main {} {
    fixture::start "Vsrc    src    0 dc 0 ac 1" 0
    fixture::apply [dict create ratio [lrepeat 6 $trim::ratio_nominal] gain $trim::gain_nominal]
    set first [fixture::delay_4g 0]
    set last [fixture::delay_4g 12]
    fixture::figure full_scale_ps [expr {($last - $first) * 1e12}]
    fixture::stop
}

fixture::run_if_main [info script] untrimmed
