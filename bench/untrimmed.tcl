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

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch main message]} {
        fixture::stop
        puts stderr "untrimmed bench failed: $message"
        exit 1
    }
}
