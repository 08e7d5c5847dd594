# ---------------------------------------------------------------------------
# array.tcl  four-channel array gain over angle and frequency
# ---------------------------------------------------------------------------
# Element n (from 1) receives (n - 1) d sin(theta) / c after element 1, and
# its channel runs at setting 12 - 4 (n - 1), so that at +46 degrees the
# channels' 48 ps steps undo the arrival steps. Array gain is
# |sum H_n exp(-jw tau_n)|^2 / sum |H_n|^2.

namespace eval ::beam {
    variable pi 3.14159265358979323846
    variable light 299792458.0
    variable spacing 0.02
    variable channels 4
}

proc ::beam::settings {} {
    variable channels
    set out {}
    for {set n 1} {$n <= $channels} {incr n} {
        lappend out [expr {12 - 4 * ($n - 1)}]
    }
    return $out
}

# Arrival delay of each element in seconds at angle theta (degrees)
proc ::beam::arrivals {angle} {
    variable pi
    variable light
    variable spacing
    variable channels
    set angle [measure::number $angle "angle"]
    set out {}
    for {set n 1} {$n <= $channels} {incr n} {
        lappend out [expr {($n - 1) * $spacing * sin($angle * $pi / 180.0) / $light}]
    }
    return $out
}

# Array gain in dB at one frequency. responses: {re im} of each channel
# there; delays: each element's arrival delay in seconds.
proc ::beam::gain_db {f responses delays} {
    variable pi
    set f [measure::number $f "frequency"]
    if {[llength $responses] < 2 || [llength $responses] != [llength $delays]} {
        error "beam: [llength $responses] channel responses for [llength $delays] elements"
    }
    set w [expr {2 * $pi * $f}]
    set sum_re 0.0
    set sum_im 0.0
    set power 0.0
    foreach response $responses tau $delays {
        if {[llength $response] != 2} {
            error "beam: a channel response is not a pair {re im}: '$response'"
        }
        lassign [measure::numbers $response "channel response"] x y
        set tau [measure::number $tau "arrival delay"]
        set c [expr {cos($w * $tau)}]
        set s [expr {-sin($w * $tau)}]
        set sum_re [expr {$sum_re + $x * $c - $y * $s}]
        set sum_im [expr {$sum_im + $x * $s + $y * $c}]
        set power [expr {$power + $x * $x + $y * $y}]
    }
    if {$power <= 0} {
        error "beam: every channel response is zero"
    }
    set ratio [expr {($sum_re * $sum_re + $sum_im * $sum_im) / $power}]
    if {$ratio <= 0} {
        return -400.0
    }
    return [expr {10.0 * log10($ratio)}]
}

# Array gain over a sweep. channels: per channel {re_list im_list} on the
# frequencies freq. Returns the list of gains in dB.
proc ::beam::sweep_db {freq channels delays} {
    set freq [measure::numbers $freq "frequency" 1]
    foreach channel $channels {
        if {[llength $channel] != 2 || [llength [lindex $channel 0]] != [llength $freq]
                || [llength [lindex $channel 1]] != [llength $freq]} {
            error "beam: a channel's response does not cover the [llength $freq] frequencies"
        }
    }
    set out {}
    for {set i 0} {$i < [llength $freq]} {incr i} {
        set responses {}
        foreach channel $channels {
            lappend responses [list [lindex $channel 0 $i] [lindex $channel 1 $i]]
        }
        lappend out [gain_db [lindex $freq $i] $responses $delays]
    }
    return $out
}

# Lowest array gain over low..high: {gain_db frequency}
proc ::beam::worst_db {freq gains low high} {
    set freq [measure::numbers $freq "frequency" 1]
    set gains [measure::numbers $gains "array gain" 1]
    if {[llength $freq] != [llength $gains]} {
        error "beam: [llength $freq] frequencies for [llength $gains] gains"
    }
    set worst {}
    foreach f $freq gain $gains {
        if {$f >= $low - 1 && $f <= $high + 1} {
            if {$worst eq {} || $gain < [lindex $worst 0]} {
                set worst [list $gain $f]
            }
        }
    }
    if {$worst eq {}} {
        error "beam: no frequency between [format %g $low] and [format %g $high] Hz"
    }
    return $worst
}
