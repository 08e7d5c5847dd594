# ---------------------------------------------------------------------------
# loop_test.tcl  known-answer cases for loop.tcl
# ---------------------------------------------------------------------------

source [file join [pwd] measure loop.tcl]

namespace eval ::ltest {
    variable pi 3.14159265358979323846
    variable cases [file join [pwd] tests cases]
}

# ===========================================================================
# Synthetic loops
# ===========================================================================

proc ::ltest::grid {start stop perdec} {
    set out {}
    set n [expr {int(round(log10($stop / double($start)) * $perdec))}]
    for {set k 0} {$k <= $n} {incr k} {
        lappend out [expr {$start * 10 ** (double($k) / $perdec)}]
    }
    return $out
}

proc ::ltest::polar {magnitudes phases} {
    set re {}
    set im {}
    foreach m $magnitudes p $phases {
        lappend re [expr {$m * cos($p)}]
        lappend im [expr {$m * sin($p)}]
    }
    return [list $re $im]
}

# A / product of (1 + j f/p) over the poles
proc ::ltest::poles {frequencies gain poles} {
    set mags {}
    set phases {}
    foreach f $frequencies {
        set m $gain
        set p 0.0
        foreach pole $poles {
            set a [expr {$f / $pole}]
            set m [expr {$m / sqrt(1 + $a * $a)}]
            set p [expr {$p - atan($a)}]
        }
        lappend mags $m
        lappend phases $p
    }
    return [polar $mags $phases]
}

# (fu / j f) / (1 + j f/p2)
proc ::ltest::integrator {frequencies unity pole} {
    variable pi
    set mags {}
    set phases {}
    foreach f $frequencies {
        set a [expr {$f / $pole}]
        lappend mags [expr {$unity / $f / sqrt(1 + $a * $a)}]
        lappend phases [expr {-$pi / 2 - atan($a)}]
    }
    return [polar $mags $phases]
}

# Piecewise-linear |T| in dB and phase in degrees against log10 f, each
# given as {x value x value ...}; not a physical loop, but every crossing
# lands where the test puts it.
proc ::ltest::piecewise {points x} {
    foreach {xa ya} [lrange $points 0 end-2] {xb yb} [lrange $points 2 end] {
        if {$xb eq {}} break
        if {$x >= $xa && $x <= $xb} {
            return [expr {$ya + ($yb - $ya) * ($x - $xa) / ($xb - $xa)}]
        }
    }
    error "piecewise: $x outside the points"
}

proc ::ltest::shaped {frequencies magnitude phase} {
    variable pi
    set mags {}
    set phases {}
    foreach f $frequencies {
        set x [expr {log10($f)}]
        lappend mags [expr {10 ** ([piecewise $magnitude $x] / 20.0)}]
        lappend phases [expr {[piecewise $phase $x] * $pi / 180.0}]
    }
    return [polar $mags $phases]
}

proc ::ltest::negate {re im} {
    set nr {}
    set ni {}
    foreach x $re y $im {
        lappend nr [expr {-$x}]
        lappend ni [expr {-$y}]
    }
    return [list $nr $ni]
}

set ::ltest::f [::ltest::grid 1e3 1e9 40]

# ===========================================================================
# Known loops
# ===========================================================================

# Three equal poles at 1 MHz, A = 2. |T| = 1 where (1 + x^2)^(3/2) = 2,
# x = sqrt(2^(2/3) - 1) = 0.7664: PM = 180 - 3 atan(x) = 67.60 deg. The
# phase is -180 deg at x = tan(60 deg) = 1.732, where |T| = 2/8: GM =
# 20 log10(4) = 12.04 dB.
harness::case loop_three_pole {
    lassign [::ltest::poles $::ltest::f 2.0 {1e6 1e6 1e6}] re im
    set r [loop::margins $::ltest::f $re $im]
    harness::near [dict get $r phase_margin_deg] 67.60 0.1 "phase margin"
    harness::near [dict get $r gain_margin_db] 12.04 0.02 "gain margin"
    harness::near [dict get $r crossover_hz] 0.7664e6 0.004e6 "crossover"
    harness::near [dict get $r phase_crossover_hz] 1.732e6 0.009e6 "-180 deg frequency"
    harness::equal [dict get $r gain_bound] 0 "gain margin read at a crossing"
    harness::equal [dict get $r crossings] 1 "one 0 dB crossing"
}

# The same loop with twice the gain: x = sqrt(4^(2/3) - 1) = 1.233,
# PM = 180 - 3 atan(x) = 27.14 deg, GM = 20 log10(8/4) = 6.02 dB.
harness::case loop_three_pole_gain_doubled {
    lassign [::ltest::poles $::ltest::f 4.0 {1e6 1e6 1e6}] re im
    set r [loop::margins $::ltest::f $re $im]
    harness::near [dict get $r phase_margin_deg] 27.14 0.1 "phase margin"
    harness::near [dict get $r gain_margin_db] 6.02 0.02 "gain margin"
}

# Integrator through 1 MHz with a second pole at 1 MHz. |T| = 1 where
# x^2 (1 + x^2) = 1, x = 0.7862: PM = 90 - atan(x) = 51.83 deg. The phase
# never reaches -180 deg, so the gain margin is the loss at 1 GHz,
# 20 log10(1000 sqrt(1 + 10^6)) = 120.00 dB, marked as a bound.
harness::case loop_integrator_bound {
    lassign [::ltest::integrator $::ltest::f 1e6 1e6] re im
    set r [loop::margins $::ltest::f $re $im]
    harness::near [dict get $r phase_margin_deg] 51.83 0.1 "phase margin"
    harness::near [dict get $r crossover_hz] 0.7862e6 0.004e6 "crossover"
    harness::near [dict get $r gain_margin_db] 120.00 0.02 "gain margin bound"
    harness::equal [dict get $r gain_bound] 1 "gain margin marked as a bound"
    harness::equal [dict get $r phase_crossover_hz] {} "no -180 deg frequency"
}

# ===========================================================================
# Sign and crossings
# ===========================================================================

harness::case loop_swapped_sign_refused {
    lassign [::ltest::poles $::ltest::f 2.0 {1e6 1e6 1e6}] re im
    lassign [::ltest::negate $re $im] re im
    harness::fails {loop::margins $::ltest::f $re $im} "*not negative feedback*" "three-pole loop, sign swapped"
    lassign [::ltest::integrator $::ltest::f 1e6 1e6] re im
    lassign [::ltest::negate $re $im] re im
    harness::fails {loop::margins $::ltest::f $re $im} "*not negative feedback*" "integrator, sign swapped"
}

harness::case loop_never_reaches_0db {
    lassign [::ltest::poles $::ltest::f 0.5 {1e6 1e6 1e6}] re im
    harness::fails {loop::margins $::ltest::f $re $im} "*stays below 0 dB*" "loop gain under 1 everywhere"
}

harness::case loop_never_falls_to_0db {
    set f [::ltest::grid 1e3 1e5 40]
    lassign [::ltest::integrator $f 1e6 1e6] re im
    harness::fails {loop::margins $f $re $im} "*stays above 0 dB*" "sweep ends before crossover"
}

# |T| falls through 0 dB at 100 kHz, rises through it at 3.16 MHz and falls
# again at 31.6 MHz (log f = 5, 6.5, 7.5). The worst crossing comes first in
# one loop and last in the other.
harness::case loop_worst_phase_crossing_both_orders {
    set magnitude {3 40 5 0 6 -20 7 20 9 -60}
    lassign [::ltest::shaped $::ltest::f $magnitude {3 -90 5 -150 6.5 -120 7.5 -110 9 -100}] re im
    set r [loop::margins $::ltest::f $re $im]
    harness::equal [dict get $r crossings] 3 "three crossings"
    harness::near [dict get $r phase_margin_deg] 30.0 0.1 "worst crossing first"
    harness::near [dict get $r crossover_hz] 1e5 1e3 "at the first crossing"
    lassign [::ltest::shaped $::ltest::f $magnitude {3 -20 5 -60 6.5 -100 7.5 -160 9 -170}] re im
    set r [loop::margins $::ltest::f $re $im]
    harness::near [dict get $r phase_margin_deg] 20.0 0.1 "worst crossing last"
    harness::near [dict get $r crossover_hz] 3.162e7 3e5 "at the last crossing"
}

# The phase crosses -180 deg at log f = 5.5, 6.5 and 7.5. With |T| falling
# 20 dB a decade the first is the worst (10 dB); with a rise between 6 and
# 8 the last is (17.5 dB, against 20 and 32.5).
harness::case loop_worst_gain_crossing_both_orders {
    set phase {3 -90 5 -135 6 -225 7 -135 8 -225 9 -225}
    lassign [::ltest::shaped $::ltest::f {3 40 9 -80} $phase] re im
    set r [loop::margins $::ltest::f $re $im]
    harness::near [dict get $r gain_margin_db] 10.0 0.05 "worst crossing first"
    harness::near [dict get $r phase_crossover_hz] 3.162e5 3e3 "at the first crossing"
    harness::near [dict get $r phase_margin_deg] 45.0 0.1 "phase margin"
    lassign [::ltest::shaped $::ltest::f {3 40 5 0 6 -40 8 -10 9 -40} $phase] re im
    set r [loop::margins $::ltest::f $re $im]
    harness::near [dict get $r gain_margin_db] 17.5 0.05 "worst crossing last"
    harness::near [dict get $r phase_crossover_hz] 3.162e7 3e5 "at the last crossing"
}

# ===========================================================================
# Worst over loops
# ===========================================================================

# The integrator holds the worse phase margin (51.83 deg), the three-pole
# loop the worse gain margin (12.04 dB); each must come from its own loop.
harness::case loop_worst_over_loops_both_orders {
    lassign [::ltest::poles $::ltest::f 2.0 {1e6 1e6 1e6}] re im
    set a [loop::margins $::ltest::f $re $im]
    lassign [::ltest::integrator $::ltest::f 1e6 1e6] re im
    set b [loop::margins $::ltest::f $re $im]
    foreach order [list [list $a $b] [list $b $a]] {
        set w [loop::worst $order]
        harness::near [dict get $w phase_margin_deg] 51.83 0.1 "worst phase margin"
        harness::near [dict get $w gain_margin_db] 12.04 0.02 "worst gain margin"
        harness::equal [dict get $w gain_bound] 0 "worst gain margin is read, not a bound"
    }
    harness::fails {loop::worst {}} "*no loop*" "no loops"
}

proc ::ltest::figure {lines name} {
    set found {}
    foreach line $lines {
        if {[regexp "^$name = (\\S+)\$" $line -> value]} {
            lappend found $value
        }
    }
    if {[llength $found] != 1} {
        error "[llength $found] lines for $name"
    }
    return [lindex $found 0]
}

harness::case loop_report_both_orders {
    foreach names {{loop_three_pole loop_integrator} {loop_integrator loop_three_pole}} {
        set lines [loop::report $::ltest::cases $names]
        harness::near [::ltest::figure $lines phase_margin_deg] 51.83 0.1 "worst phase margin line"
        harness::near [::ltest::figure $lines gain_margin_db] 12.04 0.02 "worst gain margin line"
        harness::near [::ltest::figure $lines phase_margin_deg_loop_three_pole] 67.60 0.1 "three-pole loop's line"
        if {[lsearch -glob $lines "note: loop_integrator *bound*"] < 0} {
            error "no note that the integrator's gain margin is a bound"
        }
    }
}

# ===========================================================================
# Missing and garbled input
# ===========================================================================

harness::case loop_missing_file {
    harness::fails {loop::report $::ltest::cases {loop_three_pole loop_absent}} "*no table*" "one loop missing"
    harness::fails {loop::report $::ltest::cases {}} "*no loop named*" "no loop named"
}

harness::case loop_garbled_files {
    harness::fails {loop::file_margins [file join $::ltest::cases loop_garbled.txt]} "*not a number*" "text in a row"
    harness::fails {loop::file_margins [file join $::ltest::cases loop_short_row.txt]} "*fields*" "row of two fields"
    harness::fails {loop::file_margins [file join $::ltest::cases loop_empty.txt]} "*no rows*" "empty file"
    harness::fails {loop::file_margins [file join $::ltest::cases loop_unsorted.txt]} "*does not increase*" "frequencies out of order"
}

harness::case loop_post_exit_status {
    set script [file join [pwd] measure loop.tcl]
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $::ltest::cases
    set good [catch {exec tclsh $script loop_three_pole loop_integrator} output]
    set bad [catch {exec tclsh $script loop_three_pole loop_garbled} message]
    unset ::env(SIGNOFF_DIR)
    set unset [catch {exec tclsh $script loop_three_pole} unset_message]
    array set ::env $saved
    harness::equal $good 0 "post on two good loops"
    harness::near [::ltest::figure [split $output \n] gain_margin_db] 12.04 0.02 "post's gain margin"
    harness::equal $bad 1 "post on a garbled loop"
    if {[string match "*_margin_*=*" $message]} {
        error "post printed a figure for a garbled loop: $message"
    }
    harness::equal $unset 1 "post without SIGNOFF_DIR"
}
