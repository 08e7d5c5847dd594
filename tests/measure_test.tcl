# ---------------------------------------------------------------------------
# measure_test.tcl  known-answer cases for measure.tcl
# ---------------------------------------------------------------------------

namespace eval ::mtest {
    variable pi 3.14159265358979323846
}

# ===========================================================================
# Synthetic responses
# ===========================================================================

proc ::mtest::sweep {start stop step} {
    set out {}
    for {set f $start} {$f <= $stop + $step / 2} {set f [expr {$f + $step}]} {
        lappend out $f
    }
    return $out
}

# Lossless line of delay tau: exp(-j w tau)
proc ::mtest::line {frequencies tau} {
    variable pi
    set re {}
    set im {}
    foreach f $frequencies {
        set phase [expr {-2 * $pi * $f * $tau}]
        lappend re [expr {cos($phase)}]
        lappend im [expr {sin($phase)}]
    }
    return [list $re $im]
}

# First-order low-pass 1 / (1 + j w tau)
proc ::mtest::rc {frequencies tau} {
    variable pi
    set re {}
    set im {}
    foreach f $frequencies {
        set x [expr {2 * $pi * $f * $tau}]
        lappend re [expr {1.0 / (1 + $x * $x)}]
        lappend im [expr {-$x / (1 + $x * $x)}]
    }
    return [list $re $im]
}

proc ::mtest::gaussian_burst {times centre sigma carrier {gain 1.0} {offset 0.0}} {
    variable pi
    set out {}
    foreach t $times {
        set u [expr {$t - $centre}]
        lappend out [expr {$offset + $gain * exp(-$u * $u / (2 * $sigma * $sigma)) * sin(2 * $pi * $carrier * $u)}]
    }
    return $out
}

# ===========================================================================
# Group delay
# ===========================================================================

set f [::mtest::sweep 3.0e9 5.0e9 10e6]

harness::case gd_line_150ps {
    lassign [::mtest::line $f 150e-12] re im
    set gd [measure::group_delay $f $re $im]
    harness::near [measure::at $f $gd 4e9] 150e-12 1e-15 "line delay at 4 GHz"
    harness::near [lindex $gd 0] 150e-12 1e-15 "line delay at the first point"
    harness::near [lindex $gd end] 150e-12 1e-15 "line delay at the last point"
}

harness::case gd_line_1ns_many_wraps {
    lassign [::mtest::line $f 1e-9] re im
    set gd [measure::group_delay $f $re $im]
    harness::near [measure::at $f $gd 4.1e9] 1e-9 1e-14 "1 ns line"
}

harness::case gd_rc_20ps {
    lassign [::mtest::rc $f 20e-12] re im
    set gd [measure::group_delay $f $re $im]
    set x [expr {2 * $::mtest::pi * 4e9 * 20e-12}]
    set want [expr {20e-12 / (1 + $x * $x)}]
    harness::near [measure::at $f $gd 4e9] $want 0.02e-12 "RC delay at 4 GHz"
}

harness::case gd_rc_falls_with_frequency {
    lassign [::mtest::rc $f 20e-12] re im
    set gd [measure::group_delay $f $re $im]
    if {[measure::at $f $gd 3.1e9] <= [measure::at $f $gd 4.8e9]} {
        error "an RC's delay must fall with frequency"
    }
}

harness::case gd_flatness_of_rc {
    lassign [::mtest::rc $f 20e-12] re im
    set gd [measure::group_delay $f $re $im]
    set band [measure::in_band $f $gd 3.1e9 4.8e9]
    set low [expr {20e-12 / (1 + (2 * $::mtest::pi * 3.1e9 * 20e-12) ** 2)}]
    set high [expr {20e-12 / (1 + (2 * $::mtest::pi * 4.8e9 * 20e-12) ** 2)}]
    set sum 0.0
    foreach x $band { set sum [expr {$sum + $x}] }
    set want [expr {100 * ($low - $high) / ($sum / [llength $band])}]
    harness::near [measure::flatness_pct $band] $want 0.05 "RC flatness"
}

harness::case gd_garbled_response_fails {
    lassign [::mtest::line $f 150e-12] re im
    lset re 7 nan
    harness::fails {measure::group_delay $f $re $im} "*not*" "nan in the response"
    lset re 7 0.5x
    harness::fails {measure::group_delay $f $re $im} "*not a number*" "text in the response"
}

harness::case gd_short_or_unsorted_input_fails {
    lassign [::mtest::line $f 150e-12] re im
    harness::fails {measure::group_delay [lrange $f 0 0] [lrange $re 0 0] [lrange $im 0 0]} "*at least 2*" "one point"
    harness::fails {measure::group_delay [lreverse $f] $re $im} "*does not increase*" "descending sweep"
    harness::fails {measure::group_delay $f [lrange $re 1 end] [lrange $im 1 end]} "*" "short response"
    harness::fails {measure::at $f $f 6e9} "*outside*" "interpolation outside the sweep"
}

harness::case magnitude_db_known {
    harness::near [lindex [measure::magnitude_db {0.5} {0.0}] 0] -6.0206 1e-4 "0.5"
    harness::near [lindex [measure::magnitude_db {0.0} {-2.0}] 0] 6.0206 1e-4 "-2j"
    harness::fails {measure::magnitude_db {0.0} {0.0}} "*zero magnitude*" "zero"
}

# ===========================================================================
# Line fit
# ===========================================================================

proc ::mtest::ideal_steps {offset step} {
    set out {}
    for {set n 0} {$n <= 12} {incr n} {
        lappend out [expr {$offset + $step * $n}]
    }
    return $out
}

harness::case line_ideal {
    lassign [measure::line_fit [::mtest::ideal_steps 50.0 12.0]] worst span
    harness::near $worst 0.0 1e-9 "ideal residual"
    harness::near $span 144.0 1e-9 "ideal span"
}

harness::case line_one_setting_off_either_sign {
    set d [::mtest::ideal_steps 50.0 12.0]
    lset d 5 [expr {[lindex $d 5] + 3.0}]
    harness::near [lindex [measure::line_fit $d] 0] 3.0 1e-9 "+3 ps"
    set d [::mtest::ideal_steps 50.0 12.0]
    lset d 7 [expr {[lindex $d 7] - 5.0}]
    harness::near [lindex [measure::line_fit $d] 0] 5.0 1e-9 "-5 ps"
}

harness::case line_worst_in_both_orders {
    set d [::mtest::ideal_steps 0.0 12.0]
    lset d 3 [expr {[lindex $d 3] + 2.0}]
    lset d 9 [expr {[lindex $d 9] - 4.0}]
    harness::near [lindex [measure::line_fit $d] 0] 4.0 1e-9 "small first"
    set d [::mtest::ideal_steps 0.0 12.0]
    lset d 3 [expr {[lindex $d 3] - 4.0}]
    lset d 9 [expr {[lindex $d 9] + 2.0}]
    harness::near [lindex [measure::line_fit $d] 0] 4.0 1e-9 "large first"
}

harness::case line_through_the_end_points {
    set d [::mtest::ideal_steps 0.0 12.0]
    lset d 12 150.0
    lassign [measure::line_fit $d] worst span
    harness::near $span 150.0 1e-9 "span from the last point"
    harness::near $worst 5.5 1e-9 "residual against the moved line"
}

harness::case line_missing_or_garbled_fails {
    set d [::mtest::ideal_steps 0.0 12.0]
    harness::fails {measure::line_fit [lrange $d 0 11]} "*at least 13*" "12 settings"
    lset d 4 {}
    harness::fails {measure::line_fit $d} "*not a number*" "empty setting"
}

# ===========================================================================
# Flatness and spread
# ===========================================================================

harness::case flatness_known_both_orders {
    harness::near [measure::flatness_pct {10 12 11}] [expr {200.0 / 11}] 1e-9 "ascending"
    harness::near [measure::flatness_pct {12 10 11}] [expr {200.0 / 11}] 1e-9 "descending"
}

harness::case flatness_bad_input_fails {
    harness::fails {measure::flatness_pct {-1 -2}} "*not positive*" "negative mean"
    harness::fails {measure::flatness_pct {5}} "*at least 2*" "one value"
}

harness::case spread_known_both_orders {
    harness::near [measure::spread {1 -0.5 0.7}] 1.5 1e-12 "one order"
    harness::near [measure::spread {0.7 -0.5 1}] 1.5 1e-12 "other order"
    harness::fails {measure::spread {1 x}} "*not a number*" "garbled"
}

# ===========================================================================
# Noise figure
# ===========================================================================

harness::case nf_twice_the_source_at_290k {
    harness::near [measure::noise_figure_db 2e-18 1e-18 16.85] 3.0103 1e-3 "F = 2 at 290 K"
}

# A matched resistive attenuator of loss L at temperature T has F = 1 + (L - 1) T / 290.
# At its output the total noise is that of a matched resistor at T and the source's
# part is 1/L of it.
harness::case nf_attenuator_at_85c {
    set loss [expr {10 ** 0.6}]
    set kelvin [expr {85 + 273.15}]
    set total [expr {1.380649e-23 * $kelvin * 50}]
    set source [expr {$total / $loss}]
    set want [expr {10 * log10(1 + ($loss - 1) * $kelvin / 290.0)}]
    harness::near [measure::noise_figure_db $total $source 85] $want 1e-6 "6 dB pad at 85 C"
    harness::near $want 6.702 0.005 "hand value of the 6 dB pad at 85 C"
}

harness::case nf_bad_input_fails {
    harness::fails {measure::noise_figure_db 1e-18 2e-18 27} "*below the source*" "total below source"
    harness::fails {measure::noise_figure_db 1e-18 0 27} "*positive*" "zero source"
    harness::fails {measure::noise_figure_db 1e-18 1e-19 {}} "*not a number*" "no temperature"
}

# ===========================================================================
# Pulse delay
# ===========================================================================

harness::case pulse_delay_shifted_copy {
    set t [::mtest::sweep 0 6e-9 1e-12]
    set in [::mtest::gaussian_burst $t 1.5e-9 0.3e-9 4e9]
    set out [::mtest::gaussian_burst $t [expr {1.5e-9 + 123e-12}] 0.3e-9 4e9 0.5 0.3]
    harness::near [measure::pulse_delay $t $in $out] 123e-12 0.01e-12 "123 ps, halved, offset"
}

harness::case pulse_delay_negative_shift {
    set t [::mtest::sweep 0 6e-9 1e-12]
    set in [::mtest::gaussian_burst $t 2.0e-9 0.3e-9 4e9]
    set out [::mtest::gaussian_burst $t [expr {2.0e-9 - 40e-12}] 0.3e-9 4e9]
    harness::near [measure::pulse_delay $t $in $out] -40e-12 0.01e-12 "-40 ps"
}

harness::case pulse_delay_uneven_steps {
    set t {}
    for {set i 0} {$i < 4000} {incr i} {
        lappend t [expr {$i * 1.5e-12 + ($i % 2) * 0.4e-12}]
    }
    set in [::mtest::gaussian_burst $t 1.5e-9 0.3e-9 4e9]
    set out [::mtest::gaussian_burst $t [expr {1.5e-9 + 77e-12}] 0.3e-9 4e9]
    harness::near [measure::pulse_delay $t $in $out] 77e-12 0.05e-12 "uneven steps"
}

harness::case pulse_delay_bad_input_fails {
    set t [::mtest::sweep 0 1e-9 1e-12]
    set flat [lrepeat [llength $t] 0.2]
    harness::fails {measure::pulse_delay $t $flat $flat} "*no energy*" "flat input"
    harness::fails {measure::pulse_delay [lreverse $t] $flat $flat} "*does not increase*" "reversed time"
    harness::fails {measure::pulse_delay $t $flat [lrange $flat 1 end]} "*samples*" "short output"
}

# ===========================================================================
# Pulse arrival in the band
# ===========================================================================

# The bench's record: 3.6 ns at a 3 ps step, the burst centred at 1.2 ns.
set ::mtest::record [::mtest::sweep 0 3.6e-9 3e-12]

proc ::mtest::burst_at {centre {gain 1.0} {offset 0.0} {carrier 4e9}} {
    return [::mtest::gaussian_burst $::mtest::record $centre 0.3e-9 $carrier $gain $offset]
}

# Rectification seen at the output: the squared envelope, lagging the burst
# by 250 ps, and a bias shift that rises with it and is still there when the
# record ends.
proc ::mtest::with_tail {times values centre size} {
    set out {}
    foreach t $times v $values {
        set u [expr {$t - $centre - 0.25e-9}]
        set envelope [expr {exp(-$u * $u / (2 * 0.3e-9 * 0.3e-9))}]
        set shift [expr {0.5 * (1 + tanh(($t - $centre - 0.4e-9) / 0.3e-9))}]
        lappend out [expr {$v + $size * ($envelope * $envelope + 0.5 * $shift)}]
    }
    return $out
}

harness::case arrival_plain_delay {
    set in [::mtest::burst_at 1.2e-9]
    set out [::mtest::burst_at [expr {1.2e-9 + 423e-12}] 0.5 0.3]
    harness::near [measure::band_arrival $::mtest::record $in $out] 423e-12 0.02e-12 "423 ps, halved, offset"
}

harness::case arrival_negative_delay {
    set in [::mtest::burst_at 1.5e-9]
    set out [::mtest::burst_at [expr {1.5e-9 - 40e-12}] 2.0]
    harness::near [measure::band_arrival $::mtest::record $in $out] -40e-12 0.02e-12 "-40 ps"
}

harness::case arrival_records_swapped {
    set in [::mtest::burst_at 1.2e-9]
    set out [::mtest::burst_at [expr {1.2e-9 + 150e-12}] 0.3]
    harness::near [measure::band_arrival $::mtest::record $out $in] -150e-12 0.02e-12 "output given as input"
}

harness::case arrival_inverted_output {
    set in [::mtest::burst_at 1.2e-9]
    set out [::mtest::burst_at [expr {1.2e-9 + 150e-12}] -0.7]
    harness::near [measure::band_arrival $::mtest::record $in $out] 150e-12 0.02e-12 "inverted burst"
}

# The whole-record centroid reads this case over 20 ps late, and the band
# arrival must still read the burst's own delay.
harness::case arrival_ignores_baseband_tail {
    set in [::mtest::burst_at 1.2e-9]
    set centre [expr {1.2e-9 + 423e-12}]
    set out [::mtest::with_tail $::mtest::record [::mtest::burst_at $centre 0.5] $centre 0.05]
    set old [measure::pulse_delay $::mtest::record $in $out]
    if {abs($old - 423e-12) < 20e-12} {
        error "the tail must move the whole-record centroid by over 20 ps (it read [expr {$old * 1e12}] ps)"
    }
    harness::near [measure::band_arrival $::mtest::record $in $out] 423e-12 0.05e-12 "burst with a baseband tail"
}

harness::case arrival_ignores_second_harmonic {
    set in [::mtest::burst_at 1.2e-9]
    set out {}
    foreach a [::mtest::burst_at 1.35e-9] b [::mtest::burst_at 1.7e-9 0.3 0.0 8e9] {
        lappend out [expr {$a + $b}]
    }
    harness::near [measure::band_arrival $::mtest::record $in $out] 150e-12 0.05e-12 "8 GHz burst 350 ps later"
}

harness::case arrival_uneven_steps {
    set t {}
    for {set i 0} {$i < 2400} {incr i} {
        lappend t [expr {$i * 1.5e-12 + ($i % 2) * 0.4e-12}]
    }
    set in [::mtest::gaussian_burst $t 1.2e-9 0.3e-9 4e9]
    set out [::mtest::gaussian_burst $t [expr {1.2e-9 + 77e-12}] 0.3e-9 4e9]
    harness::near [measure::band_arrival $t $in $out] 77e-12 0.05e-12 "uneven steps"
}

# With the band wide open the filtered burst is the burst itself: centroid at
# its centre and RMS duration sigma / sqrt(2) of the squared envelope.
harness::case centroid_and_duration_wide_band {
    lassign [measure::band_centroid $::mtest::record [::mtest::burst_at 1.7e-9] 1.5e9 6.5e9 0.5e9] centre rms
    harness::near $centre 1.7e-9 0.01e-12 "centroid"
    harness::near $rms [expr {0.3e-9 / sqrt(2)}] 0.5e-12 "RMS duration"
}

harness::case worst_gap_both_orders_and_signs {
    harness::near [measure::worst_gap {10 22.5 30} {11 20 30}] 2.5 1e-12 "larger second"
    harness::near [measure::worst_gap {22.5 10 30} {20 11 30}] 2.5 1e-12 "larger first"
    harness::near [measure::worst_gap {10 17.5 30} {11 20 30}] 2.5 1e-12 "negative gap"
    harness::near [measure::worst_gap {11 20 30} {10 17.5 33.5}] 3.5 1e-12 "last pair"
    harness::fails {measure::worst_gap {1 2} {1 2 3}} "*references*" "unequal lists"
    harness::fails {measure::worst_gap {1 x} {1 2}} "*not a number*" "garbled value"
}

harness::case arrival_bad_record_fails {
    set t $::mtest::record
    set in [::mtest::burst_at 1.2e-9]
    set out [::mtest::burst_at 1.4e-9]
    harness::fails {measure::band_arrival $t $in [lrange $out 1 end]} "*samples*" "short output"
    harness::fails {measure::band_arrival [lreverse $t] $in $out} "*does not increase*" "reversed time"
    set bad $out
    lset bad 600 nan
    harness::fails {measure::band_arrival $t $in $bad} "*not*" "nan in the output"
    lset bad 600 1.0e-3x
    harness::fails {measure::band_arrival $t $in $bad} "*not a number*" "text in the output"
    set flat [lrepeat [llength $t] 0.2]
    harness::fails {measure::band_arrival $t $in $flat} "*no energy*" "flat output"
    harness::fails {measure::band_arrival $t $in $out 4.8e9 3.1e9} "*not a band*" "band upside down"
    set coarse [::mtest::sweep 0 3.6e-9 30e-12]
    harness::fails {measure::band_arrival $coarse [::mtest::gaussian_burst $coarse 1.2e-9 0.3e-9 4e9] \
                        [::mtest::gaussian_burst $coarse 1.4e-9 0.3e-9 4e9]} "*too coarse*" "30 ps steps"
}

harness::case arrival_record_cut_through_burst_fails {
    set t [::mtest::sweep 0 1.7e-9 3e-12]
    set in [::mtest::gaussian_burst $t 1.2e-9 0.3e-9 4e9]
    set out [::mtest::gaussian_burst $t 1.5e-9 0.3e-9 4e9]
    harness::fails {measure::band_arrival $t $in $out} "*not inside the record*" "record ends 0.2 ns after the output's peak"
}

# Records as ngspice's wrdata writes them: time, v(src), time, v(outp)
harness::case arrival_case_files {
    set dir [file join [pwd] tests cases]
    lassign [measure::read_table [file join $dir pulse_cut.txt] 4] time input - output
    harness::fails {measure::band_arrival $time $input $output} "*not inside the record*" "record cut at the output's peak"
    harness::fails {measure::read_table [file join $dir pulse_garbled.txt] 4} "*not*" "nan written for a sample"
    harness::fails {measure::read_table [file join $dir pulse_truncated.txt] 4} "*expected 4*" "last row cut short"
    harness::fails {measure::read_table [file join $dir pulse_missing.txt] 4} "*no table*" "missing record"
}

# ===========================================================================
# Tables
# ===========================================================================

harness::case table_reads_and_rejects {
    set dir [file join [pwd] build tests]
    file mkdir $dir
    set path [file join $dir table.txt]
    set channel [open $path w]
    puts $channel " 4.000000e+09  1.0e-01 -2.0e-01"
    puts $channel " 4.010000e+09  1.1e-01 -2.1e-01"
    close $channel
    set table [measure::read_table $path 3]
    harness::near [lindex $table 2 1] -0.21 1e-12 "second row, third column"
    set channel [open $path w]
    puts $channel " 4.000000e+09  1.0e-01"
    close $channel
    harness::fails {measure::read_table $path 3} "*expected 3*" "short row"
    set channel [open $path w]
    close $channel
    harness::fails {measure::read_table $path 3} "*no rows*" "empty table"
    harness::fails {measure::read_table [file join $dir missing.txt] 3} "*no table*" "missing table"
}

# ===========================================================================
# Compression
# ===========================================================================

harness::case tone_amplitude_known {
    set t [::mtest::sweep 0 4e-9 1e-12]
    set v {}
    foreach x $t {
        lappend v [expr {0.3 + 0.25 * sin(2 * $::mtest::pi * 4e9 * $x + 0.7) + 0.05 * sin(2 * $::mtest::pi * 12e9 * $x)}]
    }
    harness::near [measure::tone_amplitude $t $v 4e9 1e-9 3.9e-9] 0.25 1e-4 "fundamental"
    harness::near [measure::tone_amplitude $t $v 12e9 1e-9 3.75e-9] 0.05 1e-4 "third harmonic, 11 and 33 whole periods"
    harness::fails {measure::tone_amplitude $t $v 4e9 3e-9 5e-9} "*outside*" "window past the record"
}

# A tanh limiter y = A tanh(x / A) with A = 1 V on a 50 ohm scale: the gain is
# 1 dB down where tanh(u) / u = 10^(-1/20), u = 0.6125 (solved by bisection).
proc ::mtest::limiter {levels} {
    set out {}
    foreach p $levels {
        set amplitude [expr {sqrt(2 * 50 * 10 ** (($p - 30) / 10.0))}]
        set y [expr {tanh($amplitude)}]
        lappend out [expr {10 * log10($y * $y / (2 * 50)) + 30}]
    }
    return $out
}

harness::case compression_of_a_limiter {
    set levels {}
    for {set p -20.0} {$p <= 14.0} {set p [expr {$p + 0.25}]} {
        lappend levels $p
    }
    set want [expr {10 * log10(0.6125 ** 2 / 100.0) + 30}]
    harness::near [measure::compression_point $levels [::mtest::limiter $levels]] $want 0.05 "tanh limiter"
}

harness::case compression_bad_input_fails {
    harness::fails {measure::compression_point {-30 -20 -10} {-20 -10 0}} "*never falls*" "linear"
    harness::fails {measure::compression_point {-10 -20 -30} {0 -10 -20}} "*does not increase*" "descending"
    harness::fails {measure::compression_point {-30 -20 -10} {-20 -10}} "*at least 3*" "short"
}

# One level through the limiter, counting the calls
proc ::mtest::limiter_level {p} {
    incr ::mtest::calls
    return [lindex [::mtest::limiter [list $p]] 0]
}

proc ::mtest::limiter_p1db {} {
    return [expr {10 * log10(0.6125 ** 2 / 100.0) + 30}]
}

harness::case compression_search_finds_limiter {
    set ::mtest::calls 0
    lassign [measure::compression_search ::mtest::limiter_level 0.0 -20 -60 20] inputs outputs
    harness::near [measure::compression_point $inputs $outputs] [::mtest::limiter_p1db] 0.1 "tanh limiter from -20 dBm"
    if {$::mtest::calls > 6} {
        error "the search took $::mtest::calls levels, expected at most 6"
    }
}

harness::case compression_search_steps_below_compression {
    set ::mtest::calls 0
    lassign [measure::compression_search ::mtest::limiter_level 0.0 8 -60 20] inputs outputs
    harness::near [lindex $inputs 0] -12.0 1e-9 "first small-signal level"
    harness::near [measure::compression_point $inputs $outputs] [::mtest::limiter_p1db] 0.1 "tanh limiter from 8 dBm"
}

# A limiter 6 dB harder: the figure must move by 6 dB, not 3 or 12
proc ::mtest::harder_level {p} {
    return [expr {[::mtest::limiter_level [expr {$p + 6.0}]] - 6.0}]
}

harness::case compression_search_follows_the_limit {
    lassign [measure::compression_search ::mtest::harder_level 0.0 -20 -60 20] inputs outputs
    harness::near [measure::compression_point $inputs $outputs] [expr {[::mtest::limiter_p1db] - 6.0}] 0.1 "limiter at -6 dB"
}

# A harder knee, y = x / (1 + x^4)^(1/4) on the same 1 V scale, whose 1 dB
# point lies at x = (10^0.2 - 1)^(1/4) and is bracketed from above first.
proc ::mtest::knee_level {p} {
    incr ::mtest::calls
    set x [expr {sqrt(2 * 50 * 10 ** (($p - 30) / 10.0))}]
    set y [expr {$x / (1 + $x ** 4) ** 0.25}]
    return [expr {10 * log10($y * $y / (2 * 50)) + 30}]
}

harness::case compression_search_hard_knee {
    set ::mtest::calls 0
    lassign [measure::compression_search ::mtest::knee_level 0.0 -20 -60 20] inputs outputs
    set x [expr {(10 ** 0.2 - 1) ** 0.25}]
    harness::near [measure::compression_point $inputs $outputs] [expr {10 * log10($x * $x / 100) + 30}] 0.1 "hard knee"
    if {$::mtest::calls > 8} {
        error "the search took $::mtest::calls levels, expected at most 8"
    }
}

proc ::mtest::linear_level {p} {
    return [expr {$p - 3.0}]
}

proc ::mtest::garbled_level {p} {
    return "-12.5 dBm"
}

harness::case compression_search_bad_input_fails {
    harness::fails {measure::compression_search ::mtest::linear_level -3.0 -20 -60 10} "*never falls*" "linear"
    harness::fails {measure::compression_search ::mtest::linear_level 0.0 -20 -60 10} "*small-signal gain*" "reference 3 dB off"
    harness::fails {measure::compression_search ::mtest::garbled_level 0.0 -20 -60 10} "*not a number*" "garbled level"
    harness::fails {measure::compression_search ::mtest::limiter_level x -20 -60 10} "*not a number*" "garbled reference"
}
