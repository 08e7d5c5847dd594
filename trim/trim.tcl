# ---------------------------------------------------------------------------
# trim.tcl  production trim from amplitudes only
# ---------------------------------------------------------------------------
# The trim sees the channel only through two commands:
#   measure SETTING TAP FREQUENCIES  -> |S21| (linear) at each frequency
#   apply CODES                      -> sets the ratio words and gain code
# CODES is a dict: ratio {c1 .. c6} gain g.
#
# Ratio step, cell k = 1 .. 6: the state ratio
#   r_k(f) = |S21(setting 2k)| / |S21(setting 2k-2)| = |H_k,24(f) / H_k,0(f)|
# leaves only cell k: the node poles, the stage gains and the other cells'
# codes divide out. Its levels at 3.1 and 4.8 GHz are aimed at the mean of
# the six cells' levels at the nominal ratio word, measured at the same
# corner; the nearest code wins. The step removes mismatch between cells
# only. The common ratio of a corner is the design's to hold: no amplitude
# in the band senses it well, and a level aimed at 0 dB would drag every
# cell off the all-pass point. So the trim fails when the corner's mean r_k
# lies beyond the share of the S21 spread limit that six cells may take
# (1.5 dB / 6), since no per-cell code can mend that, and when a word ends
# more than four codes from nominal, a window that the cells' mismatch is
# sized to stay inside.
# A ratio between two taps would hold the next node's 1/gm2 as well, which
# carries one cell's error into its neighbours, so it is not used.
# Gain step: the LNA gain code that puts |S21(setting 12, 4 GHz)| at the target.
# A search whose best code is an end code fails, as does any garbled amplitude.

source [file join [file dirname [info script]] .. measure measure.tcl]

namespace eval ::trim {
    variable cells 6
    variable ratio_codes 32
    variable gain_codes 16
    variable ratio_nominal 16
    variable gain_nominal 8
    variable ratio_window 4
    variable mean_ratio_bound_db 0.25
    variable band {3.1e9 4.8e9}
    variable centre 4e9
    variable delay_tap 6
    variable state {}
    variable nominal_mean_db {}
}

# ===========================================================================
# Amplitudes
# ===========================================================================

proc ::trim::amplitudes_db {measure setting tap frequencies} {
    set values [{*}$measure $setting $tap $frequencies]
    if {[llength $values] != [llength $frequencies]} {
        error "trim: [llength $values] amplitudes for [llength $frequencies] frequencies (setting $setting, tap $tap)"
    }
    set out {}
    foreach value $values {
        set value [measure::number $value "amplitude at setting $setting, tap $tap"]
        if {$value <= 0} {
            error "trim: amplitude $value at setting $setting, tap $tap is not positive"
        }
        lappend out [expr {20.0 * log10($value)}]
    }
    return $out
}

# r_k in dB at the band edges
proc ::trim::state_ratio_db {measure k} {
    variable band
    variable delay_tap
    set on [amplitudes_db $measure [expr {2 * $k}] $delay_tap $band]
    set off [amplitudes_db $measure [expr {2 * $k - 2}] $delay_tap $band]
    set out {}
    foreach a $on b $off {
        lappend out [expr {$a - $b}]
    }
    return $out
}

# Mean error in dB of r_k against its targets; positive when r_k is high
proc ::trim::ratio_error {measure k targets} {
    set sum 0.0
    foreach level [state_ratio_db $measure $k] target $targets {
        set sum [expr {$sum + $level - $target}]
    }
    return [expr {$sum / [llength $targets]}]
}

# ===========================================================================
# Search
# ===========================================================================

# Finds the code of a monotonic error(code) nearest zero over 0 .. count-1.
# evaluate is called with a code and returns the error in dB. The end codes
# are measured first: no sign change between them means the target is out of
# reach. Returns {code error}; an end code as the answer is a failure.
proc ::trim::search {evaluate count what} {
    set low 0
    set high [expr {$count - 1}]
    set error_low [{*}$evaluate $low]
    set error_high [{*}$evaluate $high]
    if {($error_low > 0) == ($error_high > 0)} {
        error "trim: $what cannot reach its target: error [format %.3f $error_low] dB at code $low, [format %.3f $error_high] dB at code $high (end code)"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        set error_middle [{*}$evaluate $middle]
        if {($error_middle > 0) == ($error_low > 0)} {
            set low $middle
            set error_low $error_middle
        } else {
            set high $middle
            set error_high $error_middle
        }
    }
    if {abs($error_low) <= abs($error_high)} {
        set best [list $low $error_low]
    } else {
        set best [list $high $error_high]
    }
    set code [lindex $best 0]
    if {$code == 0 || $code == $count - 1} {
        error "trim: $what ends on end code $code (error [format %.3f [lindex $best 1]] dB)"
    }
    return $best
}

proc ::trim::evaluate_ratio {measure apply k targets code} {
    variable state
    dict set state ratio [lreplace [dict get $state ratio] [expr {$k - 1}] [expr {$k - 1}] $code]
    {*}$apply $state
    return [ratio_error $measure $k $targets]
}

proc ::trim::evaluate_gain {measure apply target code} {
    variable state
    variable centre
    variable delay_tap
    dict set state gain $code
    {*}$apply $state
    set level [lindex [amplitudes_db $measure 12 $delay_tap [list $centre]] 0]
    return [expr {$target - $level}]
}

# ===========================================================================
# Procedure
# ===========================================================================

# constants: dict with
#   ratio_db  {r_k at 3.1 GHz, r_k at 4.8 GHz} in dB, characterised at tt at
#             the nominal ratio word (t0 is their difference); reported only
#   gain_db   |S21(setting 12, 4 GHz)| target in dB
# Returns dict: ratio {codes} gain code ratio_error_db {..} tilt_db {..}
# gain_error_db e target_db {..} mean_ratio_db m within_bound 0|1. Raises an
# error, with no codes returned, on any failure. The six cells' mean state
# ratio at the nominal words is left in nominal_mean_db once measured,
# failure or not. past_bound 1 is for benches, which report the mean against
# its bound as a figure of their own: the search then goes on past the
# bound, toward the six cells' mean, and within_bound says which it was.
proc ::trim::run {measure apply constants {past_bound 0}} {
    variable cells
    variable ratio_codes
    variable gain_codes
    variable ratio_nominal
    variable gain_nominal
    variable ratio_window
    variable mean_ratio_bound_db
    variable state
    variable nominal_mean_db

    set nominal_mean_db {}
    foreach key {ratio_db gain_db} {
        if {![dict exists $constants $key]} {
            error "trim: constant $key is missing"
        }
    }
    set characterised [measure::numbers [dict get $constants ratio_db] "characterised ratio" 2]
    if {[llength $characterised] != 2} {
        error "trim: ratio_db needs two levels, at 3.1 and 4.8 GHz"
    }
    set gain_target [measure::number [dict get $constants gain_db] "gain target"]

    set state [dict create ratio [lrepeat $cells $ratio_nominal] gain $gain_nominal]
    {*}$apply $state
    set targets {0.0 0.0}
    for {set k 1} {$k <= $cells} {incr k} {
        lassign [state_ratio_db $measure $k] low high
        set targets [list [expr {[lindex $targets 0] + $low / $cells}] \
                         [expr {[lindex $targets 1] + $high / $cells}]]
    }
    set mean [expr {([lindex $targets 0] + [lindex $targets 1]) / 2.0}]
    set nominal_mean_db $mean
    set within [expr {abs($mean) <= $mean_ratio_bound_db}]
    if {!$within && !$past_bound} {
        error "trim: the six cells' mean state ratio is [format %.3f $mean] dB at nominal words, beyond\
               +/-$mean_ratio_bound_db dB: a common ratio error that no per-cell code can mend"
    }
    set errors {}
    for {set k 1} {$k <= $cells} {incr k} {
        lassign [search [list ::trim::evaluate_ratio $measure $apply $k $targets] \
                     $ratio_codes "ratio word of cell $k"] code residual
        if {abs($code - $ratio_nominal) > $ratio_window} {
            error "trim: ratio word of cell $k lands on $code, more than $ratio_window codes from $ratio_nominal"
        }
        dict set state ratio [lreplace [dict get $state ratio] [expr {$k - 1}] [expr {$k - 1}] $code]
        lappend errors $residual
    }
    {*}$apply $state

    set tilts {}
    for {set k 1} {$k <= $cells} {incr k} {
        lassign [state_ratio_db $measure $k] low high
        lappend tilts [expr {$high - $low}]
    }

    lassign [search [list ::trim::evaluate_gain $measure $apply $gain_target] \
                 $gain_codes "gain code"] code residual
    dict set state gain $code
    {*}$apply $state

    return [dict create ratio [dict get $state ratio] gain [dict get $state gain] \
                ratio_error_db $errors tilt_db $tilts gain_error_db $residual \
                target_db $targets mean_ratio_db $mean within_bound $within]
}
