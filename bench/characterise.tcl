# ---------------------------------------------------------------------------
# characterise.tcl  the trim's design constants at nominal codes
# ---------------------------------------------------------------------------
# Prints r_k of every cell at 3.1 and 4.8 GHz at the nominal ratio words, and
# |S21(setting 12, 4 GHz)| at gain code 14, one code below the top. Run at
# every corner: the gain target is the lowest of the four, so that the worst
# corner reaches it with a code to spare and every other corner with more.

source [file join [file dirname [info script]] fixture.tcl]

namespace eval ::characterise {
    variable top_code 14
}

proc main {} {
    fixture::start "Vsrc    src    0 dc 0 ac 1"
    fixture::apply [dict create ratio [lrepeat 6 $trim::ratio_nominal] gain $trim::gain_nominal]
    set low 0.0
    set high 0.0
    for {set k 1} {$k <= 6} {incr k} {
        lassign [trim::state_ratio_db ::fixture::amplitudes $k] a b
        fixture::note [format "cell %d: r = %.4f dB at 3.1 GHz, %.4f dB at 4.8 GHz" $k $a $b]
        set low [expr {$low + $a / 6.0}]
        set high [expr {$high + $b / 6.0}]
    }
    fixture::figure ratio_low_db $low
    fixture::figure ratio_high_db $high
    fixture::figure tilt_db [expr {$high - $low}]
    fixture::apply [dict create ratio [lrepeat 6 $trim::ratio_nominal] gain $characterise::top_code]
    set level [lindex [trim::amplitudes_db ::fixture::amplitudes 12 6 {4e9}] 0]
    fixture::figure gain_db $level
    fixture::stop
}

fixture::run_if_main [info script] characterise
