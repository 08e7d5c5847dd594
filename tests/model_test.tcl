# ---------------------------------------------------------------------------
# model_test.tcl  known-answer cases for the model's fit and array
# ---------------------------------------------------------------------------

source [file join $root model fit.tcl]
source [file join $root model array.tcl]

namespace eval ::modeltest {
    variable pi 3.14159265358979323846
    variable base 180e-12
}

# ===========================================================================
# Synthetic channels and responses
# ===========================================================================

proc ::modeltest::grid {start stop step} {
    set out {}
    for {set f $start} {$f <= $stop + $step / 2} {set f [expr {$f + $step}]} {
        lappend out $f
    }
    return $out
}

# A channel that is a pure delay of base + 12 ps per setting, amplitude a
proc ::modeltest::channel {f setting {amplitude 1.0}} {
    variable pi
    variable base
    set phase [expr {-2 * $pi * $f * ($base + 12e-12 * $setting)}]
    return [list [expr {$amplitude * cos($phase)}] [expr {$amplitude * sin($phase)}]]
}

# Responses {re_list im_list} of channels at the given settings
proc ::modeltest::channels {freq settings {amplitudes {}}} {
    set out {}
    foreach setting $settings amplitude [lrange [concat $amplitudes [lrepeat [llength $settings] 1.0]] 0 [llength $settings]-1] {
        set re {}
        set im {}
        foreach f $freq {
            lassign [channel $f $setting $amplitude] x y
            lappend re $x
            lappend im $y
        }
        lappend out [list $re $im]
    }
    return $out
}

proc ::modeltest::worst {settings angle {amplitudes {}}} {
    set freq [grid 3.0e9 4.9e9 10e6]
    set gains [beam::sweep_db $freq [channels $freq $settings $amplitudes] [beam::arrivals $angle]]
    return [lindex [beam::worst_db $freq $gains 3.1e9 4.8e9] 0]
}

# Array factor of four equal elements with a phase step phi
proc ::modeltest::array_factor_db {phi} {
    return [expr {10 * log10(pow(sin(2 * $phi), 2) / (4 * pow(sin($phi / 2), 2)))}]
}

# ===========================================================================
# Array
# ===========================================================================

harness::case "beam: the settings run 12, 8, 4, 0 from element 1" {
    harness::equal [beam::settings] {12 8 4 0} "settings"
}

harness::case "beam: equal settings at 0 degrees give 6.02 dB" {
    harness::near [modeltest::worst {12 12 12 12} 0] 6.0206 0.001 "array gain"
}

harness::case "beam: steered settings at +46 degrees give about 6.0 dB" {
    harness::near [modeltest::worst [beam::settings] 46] 6.0206 0.01 "array gain"
}

harness::case "beam: steered settings at -46 degrees give a low figure" {
    set got [modeltest::worst [beam::settings] -46]
    if {$got > -3.0} {
        error "array gain at -46 degrees: got $got dB, want below -3 dB"
    }
}

harness::case "beam: -46 degrees at 4 GHz matches the array factor of a 96 ps step" {
    set step [expr {48e-12 + 0.02 * sin(46 * $modeltest::pi / 180) / $beam::light}]
    set phi [expr {2 * $modeltest::pi * 4e9 * $step}]
    set freq {4e9}
    set responses [lmap channel [modeltest::channels $freq [beam::settings]] {list [lindex $channel 0 0] [lindex $channel 1 0]}]
    harness::near [beam::gain_db 4e9 $responses [beam::arrivals -46]] [modeltest::array_factor_db $phi] 0.001 "array gain"
}

harness::case "beam: one element at twice the amplitude gives 25/7" {
    set freq {4e9}
    set responses [lmap channel [modeltest::channels $freq {12 12 12 12} {1 1 1 2}] {list [lindex $channel 0 0] [lindex $channel 1 0]}]
    harness::near [beam::gain_db 4e9 $responses {0 0 0 0}] [expr {10 * log10(25.0 / 7.0)}] 0.001 "array gain"
}

harness::case "beam: an arrival step is d sin(theta) / c, later for later elements" {
    set delays [beam::arrivals 30]
    harness::near [expr {[lindex $delays 3] * 1e12}] [expr {3 * 0.02 * 0.5 / 299792458.0 * 1e12}] 0.001 "element 4 arrival (ps)"
    harness::near [lindex $delays 0] 0.0 1e-18 "element 1 arrival"
}

harness::case "beam: the worst is the lowest gain in band, low end" {
    harness::equal [beam::worst_db {3.0e9 3.1e9 4.0e9 4.8e9} {1.0 5.0 6.0 5.9} 3.1e9 4.8e9] {5.0 3100000000.0} "worst"
}

harness::case "beam: the worst is the lowest gain in band, high end" {
    harness::equal [beam::worst_db {3.1e9 4.0e9 4.8e9 4.9e9} {5.9 6.0 5.0 1.0} 3.1e9 4.8e9] {5.0 4800000000.0} "worst"
}

harness::case "beam: a garbled response fails" {
    harness::fails {beam::gain_db 4e9 {{1 0} {1 0} {abc 0} {1 0}} {0 0 0 0}} "*not a number*" "garbled"
}

harness::case "beam: a missing channel fails" {
    harness::fails {beam::gain_db 4e9 {{1 0} {1 0} {1 0}} {0 0 0 0}} "*3 channel responses for 4*" "missing"
}

harness::case "beam: a sweep with no point in band fails" {
    harness::fails {beam::worst_db {2e9 2.5e9} {6 6} 3.1e9 4.8e9} "*no frequency*" "out of band"
}

# ===========================================================================
# Fit
# ===========================================================================

harness::case "fit: a node of 11 mS and 250 fF comes back exactly" {
    set freq [modeltest::grid 3.0e9 4.9e9 50e6]
    set re [lmap f $freq {expr {0.011}}]
    set im [lmap f $freq {expr {2 * $modeltest::pi * $f * 250e-15}}]
    lassign [fit::shunt $freq $re $im] g c
    harness::near $g 0.011 1e-9 "conductance"
    harness::near [expr {$c * 1e15}] 250.0 1e-6 "capacitance (fF)"
}

harness::case "fit: a node with a series branch comes back" {
    set freq [modeltest::grid 3.0e9 4.9e9 50e6]
    lassign [fit::evaluate_node $freq 0.0077 358e-15 164e-15 54e-12] re im
    lassign [fit::node $freq $re $im] g c cb tb
    harness::near [expr {$g * 1e3}] 7.7 0.01 "conductance (mS)"
    harness::near [expr {$c * 1e15}] 358.0 0.5 "capacitance (fF)"
    harness::near [expr {$cb * 1e15}] 164.0 0.5 "branch capacitance (fF)"
    harness::near [expr {$tb * 1e12}] 54.0 0.2 "branch time constant (ps)"
}

harness::case "fit: a plain node keeps no branch" {
    set freq [modeltest::grid 3.0e9 4.9e9 50e6]
    lassign [fit::evaluate_node $freq 0.009 440e-15 0.0 1e-12] re im
    lassign [fit::node $freq $re $im] g c cb
    harness::near [expr {$c * 1e15}] 440.0 0.01 "capacitance (fF)"
    harness::near [expr {$cb * 1e15}] 0.0 0.01 "branch capacitance (fF)"
}

harness::case "fit: an all-pass section with zeros in the right half plane" {
    set freq [modeltest::grid 3.0e9 4.9e9 50e6]
    lassign [fit::evaluate $freq -0.0094 {{8.8e9 1.08 13.1e9 0.98}}] re im
    set result [fit::sections $freq $re $im {{{8e9 1.2 8e9 1.2}} {{20e9 1.5 20e9 1.5}}}]
    harness::near [lindex $result 0] -0.0094 1e-6 "gain"
    lassign [lindex $result 1] fp dp fz dz
    harness::near [expr {$fp / 1e9}] 8.8 0.001 "pole (GHz)"
    harness::near $dp 1.08 0.001 "pole damping"
    harness::near [expr {$fz / 1e9}] 13.1 0.001 "zero (GHz)"
    harness::near $dz 0.98 0.001 "zero damping"
}

harness::case "fit: the best start wins, good start first" {
    set freq [modeltest::grid 3.0e9 4.9e9 50e6]
    lassign [fit::evaluate $freq 0.5 {{5e9 0.8 9e9 -2.0}}] re im
    set result [fit::sections $freq $re $im {{{5.2e9 0.8 9e9 -2.0}} {{40e9 3.0 60e9 3.0}}}]
    harness::near [expr {[lindex $result 1 0] / 1e9}] 5.0 0.001 "pole (GHz)"
}

harness::case "fit: the best start wins, good start last" {
    set freq [modeltest::grid 3.0e9 4.9e9 50e6]
    lassign [fit::evaluate $freq 0.5 {{5e9 0.8 9e9 -2.0}}] re im
    set result [fit::sections $freq $re $im {{{40e9 3.0 60e9 3.0}} {{5.2e9 0.8 9e9 -2.0}}}]
    harness::near [expr {[lindex $result 1 0] / 1e9}] 5.0 0.001 "pole (GHz)"
}

harness::case "fit: a block's gain is its magnitude at 4 GHz" {
    lassign [fit::sections_at 4e9 -0.02 {{3e9 0.7 9e9 -2.0} {8e9 1.1 13e9 1.0}}] x y
    harness::near [expr {hypot($x, $y)}] 0.02 1e-12 "magnitude at 4 GHz"
    lassign [fit::sections_at 3e9 -0.02 {}] x y
    harness::near $x -0.02 1e-12 "gain with no section"
}

harness::case "fit: a mirrored section's delay is 2 dp / wp at low frequency" {
    lassign [fit::evaluate {1e6 1.001e6} 1.0 {{10e9 1.5 10e9 1.5}}] re im
    set delta [expr {atan2([lindex $im 1], [lindex $re 1]) - atan2([lindex $im 0], [lindex $re 0])}]
    set delay [expr {-$delta / (2 * $modeltest::pi * 1e3)}]
    harness::near [expr {$delay * 1e12}] [expr {2 * 1.5e12 / (2 * $modeltest::pi * 10e9)}] 0.01 "delay (ps)"
}

harness::case "fit: two sections of an LNA, delay at 4 GHz within 0.05 ps" {
    set freq [modeltest::grid 3.0e9 4.9e9 50e6]
    set truth {{1.82e9 3.77 1.89e9 -7.98} {4.76e9 0.956 14.0e9 1.57}}
    lassign [fit::evaluate $freq 0.0617 $truth] re im
    set starts {{{4e9 0.5 8e9 0.5} {6e9 1.0 12e9 1.0}} {{3.5e9 0.3 5e9 -0.3} {5e9 1.5 10e9 1.5}}}
    set result [fit::sections $freq $re $im $starts]
    lassign [fit::evaluate $freq [lindex $result 0] [lrange $result 1 end]] fre fim
    set want [measure::at $freq [measure::group_delay $freq $re $im] 4e9]
    set got [measure::at $freq [measure::group_delay $freq $fre $fim] 4e9]
    harness::near [expr {$got * 1e12}] [expr {$want * 1e12}] 0.05 "delay at 4 GHz (ps)"
    set level [expr {hypot([lindex $fre 20], [lindex $fim 20]) / hypot([lindex $re 20], [lindex $im 20])}]
    harness::near $level 1.0 0.002 "level at 4 GHz"
}

harness::case "fit: a section pushed into the right half plane fails" {
    set freq [modeltest::grid 3.0e9 4.9e9 50e6]
    lassign [fit::evaluate $freq 1.0 {{8e9 1.0 8e9 1.0}}] re im
    set flipped [lmap y $im {expr {-$y}}]
    harness::fails {fit::sections $freq $re $flipped {{{8e9 1.2 8e9 1.2}}}} "*outside the section?s form*" "unstable"
}

harness::case "fit: a ragged response fails" {
    harness::fails {fit::shunt {3e9 4e9 5e9} {1 2 3} {1 2}} "*imaginary part has 2 values*" "ragged"
}

harness::case "fit: a garbled response fails" {
    harness::fails {fit::sections {3e9 4e9 5e9} {1 nan 3} {1 2 3} {{{8e9 1 8e9 1}}}} "*not*" "garbled"
}

harness::case "fit: a zero response point fails" {
    harness::fails {fit::node {3e9 4e9 5e9} {1 0 3} {1 0 3}} "*zero response*" "zero"
}
