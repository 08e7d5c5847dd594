# ---------------------------------------------------------------------------
# loop.tcl  phase and gain margin of a broken feedback loop
# ---------------------------------------------------------------------------
# T is the return ratio from a loop-gain bench, positive at low frequency
# for negative feedback. Its phase is unwrapped from the lowest frequency.
#
# Phase margin is 180 deg plus the phase at a 0 dB crossing of |T|, the
# smallest over every crossing, up or down. A loop whose |T| never crosses
# 0 dB in the sweep has no phase margin: that is an error, never a number,
# because a level loop without gain or a sweep that stops short is a broken
# bench, not a stable loop.
#
# Gain margin is -|T| in dB where the phase crosses -180 deg (or -540, ...),
# the smallest over every such crossing, so one above 0 dB reads negative.
# Where the phase never reaches -180 deg in the sweep, the figure is -|T| at
# the highest frequency, a lower bound if |T| keeps falling past the sweep,
# and it is marked as a bound. The decks sweep to 20 GHz, decades above
# every crossover, and include the RF nodes' parasitics.
#
# The phase at the lowest frequency must lie between -150 and +30 deg. A
# swapped sign or a positive-feedback loop starts near +-180 deg (or at
# +90 deg with an integrator) and is refused.

if {[info procs ::measure::read_table] eq {}} {
    source [file join [file dirname [file normalize [info script]]] measure.tcl]
}

namespace eval ::loop {
    variable pi 3.14159265358979323846
    variable start_low  -150.0
    variable start_high   30.0
}

# ===========================================================================
# Reading a loop gain
# ===========================================================================

# A file from ngspice's wrdata with wr_singlescale: frequency, Re T, Im T.
# Returns {frequencies re im}.
proc ::loop::read_gain {path} {
    lassign [::measure::read_table $path 3] f re im
    if {[llength $f] < 3} {
        error "loop: $path holds [llength $f] points, needs at least 3"
    }
    return [list $f $re $im]
}

# ===========================================================================
# Margins
# ===========================================================================

proc ::loop::margins {frequencies re im} {
    variable pi
    variable start_low
    variable start_high
    set f [::measure::numbers $frequencies "frequency" 3]
    ::measure::increasing $f "frequency"
    if {[lindex $f 0] <= 0} {
        error "loop: frequencies must be positive"
    }
    if {[llength $re] != [llength $f] || [llength $im] != [llength $f]} {
        error "loop: [llength $f] frequencies but [llength $re] and [llength $im] response values"
    }
    set mag [::measure::magnitude_db $re $im]
    set phase {}
    foreach p [::measure::unwrapped_phase $re $im] {
        lappend phase [expr {$p * 180.0 / $pi}]
    }
    set x {}
    foreach v $f {
        lappend x [expr {log10($v)}]
    }
    set n [llength $f]

    # low-frequency sign
    set first [lindex $phase 0]
    if {$first < $start_low || $first > $start_high} {
        error [format "loop: phase %.1f deg at %.4g Hz is not negative feedback (a swapped sign?)" \
                   $first [lindex $f 0]]
    }

    # 0 dB crossings
    set crossings {}
    for {set i 1} {$i < $n} {incr i} {
        set a [lindex $mag [expr {$i - 1}]]
        set b [lindex $mag $i]
        if {($a >= 0) == ($b >= 0)} continue
        set t [expr {$a / ($a - $b)}]
        set fc [expr {10 ** ([lindex $x [expr {$i - 1}]] + $t * ([lindex $x $i] - [lindex $x [expr {$i - 1}]]))}]
        set pc [expr {[lindex $phase [expr {$i - 1}]] + $t * ([lindex $phase $i] - [lindex $phase [expr {$i - 1}]])}]
        lappend crossings [list $fc [expr {180.0 + $pc}]]
    }
    if {[llength $crossings] == 0} {
        set top [tcl::mathfunc::max {*}$mag]
        set bottom [tcl::mathfunc::min {*}$mag]
        if {$top < 0} {
            error [format "loop: |T| stays below 0 dB from %.4g to %.4g Hz (largest %.2f dB): no crossover, no phase margin" \
                       [lindex $f 0] [lindex $f end] $top]
        }
        error [format "loop: |T| stays above 0 dB from %.4g to %.4g Hz (smallest %.2f dB): the sweep ends before crossover" \
                   [lindex $f 0] [lindex $f end] $bottom]
    }
    set worst [lindex [lsort -real -index 1 $crossings] 0]
    lassign $worst crossover phase_margin

    # -180 deg crossings
    set turns {}
    for {set i 1} {$i < $n} {incr i} {
        set ua [expr {([lindex $phase [expr {$i - 1}]] + 180.0) / 360.0}]
        set ub [expr {([lindex $phase $i] + 180.0) / 360.0}]
        set low [expr {int(ceil(min($ua, $ub)))}]
        set high [expr {int(floor(max($ua, $ub)))}]
        for {set level $low} {$level <= $high} {incr level} {
            if {($ua >= $level) == ($ub >= $level)} continue
            set t [expr {($level - $ua) / ($ub - $ua)}]
            set ma [lindex $mag [expr {$i - 1}]]
            set m [expr {$ma + $t * ([lindex $mag $i] - $ma)}]
            set xa [lindex $x [expr {$i - 1}]]
            set fp [expr {10 ** ($xa + $t * ([lindex $x $i] - $xa))}]
            lappend turns [list $fp [expr {-$m}]]
        }
    }
    if {[llength $turns] == 0} {
        set phase_crossover {}
        set gain_margin [expr {-[lindex $mag end]}]
        set bound 1
    } else {
        lassign [lindex [lsort -real -index 1 $turns] 0] phase_crossover gain_margin
        set bound 0
    }

    return [dict create \
        crossover_hz       $crossover \
        phase_margin_deg   $phase_margin \
        crossings          [llength $crossings] \
        phase_crossover_hz $phase_crossover \
        gain_margin_db     $gain_margin \
        gain_bound         $bound \
        top_hz             [lindex $f end] \
        low_gain_db        [lindex $mag 0]]
}

proc ::loop::file_margins {path} {
    lassign [read_gain $path] f re im
    if {[catch {margins $f $re $im} result]} {
        error "$path: $result"
    }
    return $result
}

# Worst phase margin and worst gain margin over several loops, each from
# whichever loop holds it. Returns a dict like one loop's.
proc ::loop::worst {results} {
    if {[llength $results] == 0} {
        error "loop: no loop to take the worst of"
    }
    set out [lindex $results 0]
    foreach r [lrange $results 1 end] {
        if {[dict get $r phase_margin_deg] < [dict get $out phase_margin_deg]} {
            foreach key {crossover_hz phase_margin_deg crossings} {
                dict set out $key [dict get $r $key]
            }
        }
        if {[dict get $r gain_margin_db] < [dict get $out gain_margin_db]} {
            foreach key {phase_crossover_hz gain_margin_db gain_bound top_hz} {
                dict set out $key [dict get $r $key]
            }
        }
    }
    return $out
}

# ===========================================================================
# Post script of the loop benches
# ===========================================================================

# Figure lines for the loops named (each NAME.txt in folder), then the worst
# over them. Any missing or unreadable loop is an error and no line is kept.
proc ::loop::report {folder names} {
    if {[llength $names] == 0} {
        error "loop: no loop named"
    }
    set lines {}
    set results {}
    foreach name $names {
        set r [file_margins [file join $folder $name.txt]]
        lappend results $r
        lappend lines [format "phase_margin_deg_%s = %.3f" $name [dict get $r phase_margin_deg]]
        lappend lines [format "gain_margin_db_%s = %.3f" $name [dict get $r gain_margin_db]]
        lappend lines [format "crossover_mhz_%s = %.6g" $name [expr {[dict get $r crossover_hz] / 1e6}]]
        if {[dict get $r gain_bound]} {
            lappend lines [format "note: %s keeps its phase above -180 deg up to %.3g Hz, so its gain margin is the loss there (a bound)" \
                               $name [dict get $r top_hz]]
        }
    }
    set w [worst $results]
    lappend lines [format "phase_margin_deg = %.3f" [dict get $w phase_margin_deg]]
    lappend lines [format "gain_margin_db = %.3f" [dict get $w gain_margin_db]]
    return $lines
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq {}} {
        puts stderr "loop: SIGNOFF_DIR is not set"
        exit 1
    }
    if {[catch {::loop::report $::env(SIGNOFF_DIR) $::argv} lines]} {
        puts stderr $lines
        exit 1
    }
    puts [join $lines \n]
    exit 0
}
