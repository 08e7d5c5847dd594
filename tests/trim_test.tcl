# ---------------------------------------------------------------------------
# trim_test.tcl  the production trim on synthetic channels
# ---------------------------------------------------------------------------
# The synthetic channel is a chain of first-order all-pass cells
#   H = (gm2 - Y1) / gm2,  Y1 = gm1 / (1 + gm1 Ra + s Ls gm1 + s^2 Ls Cgs)
# with the ratio word scaling gm2 by 1 + 0.25 (code - 16) / 16, a node pole
# at 6.4 GHz after every stage, a flat link loss and an LNA whose gain moves
# 0.5 dB a code. As in the cell, each switched state carries an arm
# resistance Ra = w0^2 Ls Cgs / gm1 (w0 at 4 GHz, gm1 nominal), which makes
# |H| exactly 1 at 4 GHz for gm1 = 2 gm2: the real part of the denominator
# is then 1, and |1 - 2 / (1 + jb)| = 1 for any b.

source [file join $root trim trim.tcl]

namespace eval ::synth {
    variable pi 3.14159265358979323846
    variable gm1 {}
    variable gm2_nominal 12e-3
    variable cgs 60e-15
    variable ls24 0.5e-9
    variable ls12 0.25e-9
    variable pole 6.4e9
    variable link 0.93
    variable lna_base_db 20.0
    variable codes {}
    variable gm2_error {0 0 0 0 0 0}
    variable garble {}
    variable calls 0
}

proc ::synth::reset {gm1_list {gm2_error_list {0 0 0 0 0 0}}} {
    variable gm1 $gm1_list
    variable gm2_error $gm2_error_list
    variable codes [dict create ratio [lrepeat 6 16] gain 8]
    variable garble {}
    variable calls 0
}

proc ::synth::apply {state} {
    variable codes $state
}

# A cell's gm2 error of e codes is a factor 1 / (1 + e / 64), so that
# exactly code 16 + e restores nominal gm2.
proc ::synth::gm2 {code {codes_off 0}} {
    variable gm2_nominal
    return [expr {$gm2_nominal * (1 + 0.25 * ($code - 16) / 16.0) / (1 + $codes_off / 64.0)}]
}

# Complex product helpers on {re im}
proc ::synth::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc ::synth::cell {k state f} {
    variable pi
    variable gm1
    variable cgs
    variable ls24
    variable ls12
    variable codes
    set g1 [lindex $gm1 [expr {$k - 1}]]
    variable gm2_error
    set g2 [gm2 [lindex [dict get $codes ratio] [expr {$k - 1}]] [lindex $gm2_error [expr {$k - 1}]]]
    set ls [expr {$state == 24 ? $ls24 : ($state == 12 ? $ls12 : 0.0)}]
    set w [expr {2 * $pi * $f}]
    set w0 [expr {2 * $pi * 4e9}]
    set arm [expr {$w0 * $w0 * $ls * $cgs / 24e-3}]
    set dr [expr {1 + $g1 * $arm - $w * $w * $ls * $cgs}]
    set di [expr {$w * $ls * $g1}]
    set d2 [expr {$dr * $dr + $di * $di}]
    set yr [expr {$g1 * $dr / $d2}]
    set yi [expr {-$g1 * $di / $d2}]
    return [list [expr {($g2 - $yr) / $g2}] [expr {-$yi / $g2}]]
}

proc ::synth::node {f} {
    variable pole
    set x [expr {$f / $pole}]
    return [list [expr {1.0 / (1 + $x * $x)}] [expr {-$x / (1 + $x * $x)}]]
}

proc ::synth::measure {setting tap frequencies} {
    variable codes
    variable link
    variable lna_base_db
    variable garble
    variable calls
    incr calls
    if {$garble ne {} && $calls >= $garble} {
        return [lrepeat [llength $frequencies] "-nan"]
    }
    set q [expr {$setting / 2}]
    set r [expr {$setting % 2}]
    set out {}
    foreach f $frequencies {
        set gain_db [expr {$lna_base_db + 0.5 * ([dict get $codes gain] - 8)}]
        set h [list [expr {10 ** ($gain_db / 20.0)}] 0.0]
        for {set k 1} {$k <= $tap} {incr k} {
            set state [expr {$k <= $q ? 24 : (($k == $q + 1 && $r) ? 12 : 0)}]
            set h [mul $h [cell $k $state $f]]
            set h [mul $h [list $link 0.0]]
            set h [mul $h [node $f]]
        }
        lappend out [expr {hypot([lindex $h 0], [lindex $h 1])}]
    }
    return $out
}

# Characterised constants: r_k of a nominal cell, and the nominal gain
proc ::synth::constants {} {
    reset [lrepeat 6 24e-3]
    set ratio [trim::state_ratio_db ::synth::measure 1]
    set gain [expr {20 * log10([lindex [measure 12 6 {4e9}] 0])}]
    return [dict create ratio_db $ratio gain_db $gain]
}

set constants [::synth::constants]

# ===========================================================================
# Cases
# ===========================================================================

harness::case trim_nominal_lands_mid_range {
    ::synth::reset [lrepeat 6 24e-3]
    set result [trim::run ::synth::measure ::synth::apply $constants]
    harness::equal [dict get $result ratio] {16 16 16 16 16 16} "ratio words"
    harness::equal [dict get $result gain] 8 "gain code"
}

# A cell whose gm2 is three codes low is restored exactly by code 19, one
# three codes high by code 13; the two offsets cancel in the six cells' mean.
harness::case trim_known_gains_both_orders {
    ::synth::reset [lrepeat 6 24e-3] {3 0 0 0 -3 0}
    set result [trim::run ::synth::measure ::synth::apply $constants]
    set codes [dict get $result ratio]
    harness::equal [lindex $codes 0] 19 "low gm2 first"
    harness::equal [lindex $codes 4] 13 "high gm2 fifth"
    harness::equal [lindex $codes 2] 16 "nominal third"
    ::synth::reset [lrepeat 6 24e-3] {-3 0 0 0 3 0}
    set result [trim::run ::synth::measure ::synth::apply $constants]
    set codes [dict get $result ratio]
    harness::equal [lindex $codes 0] 13 "high gm2 first"
    harness::equal [lindex $codes 4] 19 "low gm2 fifth"
}

# Offsets of five codes need 21 and 11, outside the four-code window that the
# cells' mismatch is sized for, so the trim fails on the first such cell, in
# either order.
harness::case trim_word_beyond_window_fails_both_orders {
    ::synth::reset [lrepeat 6 24e-3] {5 0 0 0 -5 0}
    harness::fails {trim::run ::synth::measure ::synth::apply $constants} "*cell 1 lands on 21*" "low gm2 first"
    ::synth::reset [lrepeat 6 24e-3] {-5 0 0 0 5 0}
    harness::fails {trim::run ::synth::measure ::synth::apply $constants} "*cell 1 lands on 11*" "high gm2 first"
}

# One cell two codes off among five good ones: the target, the six cells'
# mean, moves by a sixth of its offset, a third of a code, so the odd cell
# lands on 18 and the good ones stay on 16.
harness::case trim_one_cell_off_among_five {
    ::synth::reset [lrepeat 6 24e-3] {0 0 0 2 0 0}
    set result [trim::run ::synth::measure ::synth::apply $constants]
    harness::equal [dict get $result ratio] {16 16 16 18 16 16} "ratio words"
}

# Six cells sharing gm1 30 % high: each bypassed state is |1 - 2.6| = 4.1 dB
# up while a 24 ps state gains less, so the mean r_k sits far below -0.25 dB
# at both band edges. Per-cell codes cannot mend a common error, so the trim
# must fail rather than trim to the corner's own mean.
harness::case trim_common_ratio_error_beyond_bound_fails {
    ::synth::reset [lrepeat 6 31.2e-3]
    harness::fails {trim::run ::synth::measure ::synth::apply $constants} "*mean state ratio*" "common 30 % error"
}

# A bench's trim goes on past the bound and says so: the same six cells keep
# their nominal words, and the mean that the bound refused comes back. The
# gain target is this channel's own level at code 8, which its gain step
# can reach.
harness::case trim_common_ratio_error_past_bound_reported {
    ::synth::reset [lrepeat 6 31.2e-3]
    set level [expr {20 * log10([lindex [::synth::measure 12 6 {4e9}] 0])}]
    set result [trim::run ::synth::measure ::synth::apply [dict replace $constants gain_db $level] 1]
    harness::equal [dict get $result within_bound] 0 "within bound"
    harness::equal [dict get $result ratio] {16 16 16 16 16 16} "ratio words"
    if {[dict get $result mean_ratio_db] > -0.25} {
        error "mean state ratio [dict get $result mean_ratio_db] dB, expected below -0.25 dB"
    }
    harness::near [dict get $result mean_ratio_db] $::trim::nominal_mean_db 1e-12 "mean left for the bench"
}

# The node poles and the Cgs term are in every measurement; the ratio divides
# the poles out and the target, the six cells' mean r_k at the same corner,
# carries the Cgs tilt, so a 5 % low cell lands near 16 - 0.05 * 64 = 12.8
# (its own share of the mean pulls it slightly), away from both end codes.
harness::case trim_node_pole_and_cgs_tilt {
    ::synth::reset {24e-3 24e-3 22.8e-3 24e-3 24e-3 24e-3}
    set result [trim::run ::synth::measure ::synth::apply $constants]
    harness::equal [lindex [dict get $result ratio] 2] 13 "cell 3"
    set tilt [lindex [dict get $result tilt_db] 2]
    set t0 [expr {[lindex [dict get $constants ratio_db] 1] - [lindex [dict get $constants ratio_db] 0]}]
    harness::near $tilt $t0 0.01 "tilt after trim against t0"
    if {abs($t0) < 0.05} {
        error "the synthetic Cgs term gives no tilt ($t0 dB)"
    }
}

harness::case trim_gain_code_moves_with_lna {
    ::synth::reset [lrepeat 6 24e-3]
    set ::synth::lna_base_db 18.0
    set result [trim::run ::synth::measure ::synth::apply $constants]
    set ::synth::lna_base_db 20.0
    harness::equal [dict get $result gain] 12 "2 dB short needs four codes up"
}

harness::case trim_unequalisable_cell_fails {
    ::synth::reset {24e-3 24e-3 24e-3 33.6e-3 24e-3 24e-3}
    harness::fails {trim::run ::synth::measure ::synth::apply $constants} "trim: ratio word of cell *" "gm1 40 % high"
}

harness::case trim_gain_out_of_range_fails {
    ::synth::reset [lrepeat 6 24e-3]
    set ::synth::lna_base_db 10.0
    set status [catch {trim::run ::synth::measure ::synth::apply $constants} message]
    set ::synth::lna_base_db 20.0
    if {!$status || ![string match "*gain code*end code*" $message]} {
        error "a 10 dB gain shortfall must fail at the gain code's end: $message"
    }
}

harness::case trim_garbled_measurement_fails {
    ::synth::reset [lrepeat 6 24e-3]
    set ::synth::garble 9
    harness::fails {trim::run ::synth::measure ::synth::apply $constants} "*not*" "nan amplitude"
}

harness::case trim_missing_amplitude_fails {
    ::synth::reset [lrepeat 6 24e-3]
    harness::fails {trim::run {apply {{s t f} {return {0.5}}}} ::synth::apply $constants} "*1 amplitudes for 2*" "one amplitude for two frequencies"
    harness::fails {trim::run ::synth::measure ::synth::apply [dict create gain_db 3]} "*ratio_db is missing*" "no ratio target"
}

# A corner moves every cell alike: gm1 3 % high in all six cells gives
# a = 1.06. The ratio words stay at 16; the gain step, on setting 12 with
# every cell in its 24 ps state, finds |H| 2.73 dB high over six cells at
# 4 GHz (the synthetic cell's formula, evaluated apart), 5.46 codes of
# 0.5 dB, so code 3 is nearest.
harness::case trim_common_corner_shift_left_to_gain {
    ::synth::reset [lrepeat 6 24.72e-3]
    set result [trim::run ::synth::measure ::synth::apply $constants]
    harness::equal [dict get $result ratio] {16 16 16 16 16 16} "ratio words"
    harness::equal [dict get $result gain] 3 "gain code"
}
