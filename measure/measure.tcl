# ---------------------------------------------------------------------------
# measure.tcl  group delay, line fit, flatness, noise, pulse delay
# ---------------------------------------------------------------------------
# Every procedure raises an error on a missing, short, non-numeric or
# non-finite input rather than returning a number that could pass a row.

namespace eval ::measure {
    variable pi 3.14159265358979323846
}

# ===========================================================================
# Input checks
# ===========================================================================

proc ::measure::number {value what} {
    if {![string is double -strict $value]} {
        error "measure: $what is not a number: '$value'"
    }
    if {$value != $value || abs($value) > 1e300} {
        error "measure: $what is not finite: '$value'"
    }
    return [expr {double($value)}]
}

proc ::measure::numbers {values what {least 1}} {
    if {[llength $values] < $least} {
        error "measure: $what has [llength $values] values, needs at least $least"
    }
    set out {}
    foreach value $values {
        lappend out [number $value $what]
    }
    return $out
}

proc ::measure::increasing {values what} {
    set previous {}
    foreach value $values {
        if {$previous ne {} && $value <= $previous} {
            error "measure: $what does not increase ($previous then $value)"
        }
        set previous $value
    }
}

# ===========================================================================
# Tables written by ngspice's wrdata
# ===========================================================================

# Reads whitespace-separated numeric rows of exactly `columns` values.
# Returns a list of columns. An empty file or any other row is an error.
proc ::measure::read_table {path columns} {
    if {![file readable $path]} {
        error "measure: no table at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set table {}
    for {set c 0} {$c < $columns} {incr c} {
        lappend table {}
    }
    set rows 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq {}} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            error "measure: $path: row has [llength $fields] fields, expected $columns: '$line'"
        }
        for {set c 0} {$c < $columns} {incr c} {
            lset table $c [concat [lindex $table $c] [list [number [lindex $fields $c] "$path column $c"]]]
        }
        incr rows
    }
    if {$rows == 0} {
        error "measure: $path holds no rows"
    }
    return $table
}

# ===========================================================================
# Complex response
# ===========================================================================

proc ::measure::magnitude_db {re im} {
    set out {}
    foreach x [numbers $re "real part"] y [numbers $im "imaginary part"] {
        set m [expr {hypot($x, $y)}]
        if {$m <= 0} {
            error "measure: zero magnitude has no level in dB"
        }
        lappend out [expr {20.0 * log10($m)}]
    }
    return $out
}

# Phase in radians, unwrapped so that no step exceeds pi.
proc ::measure::unwrapped_phase {re im} {
    variable pi
    set re [numbers $re "real part"]
    set im [numbers $im "imaginary part"]
    if {[llength $re] != [llength $im]} {
        error "measure: real and imaginary parts differ in length"
    }
    set out {}
    set offset 0.0
    set previous {}
    foreach x $re y $im {
        if {$x == 0 && $y == 0} {
            error "measure: zero response has no phase"
        }
        set phase [expr {atan2($y, $x)}]
        if {$previous ne {}} {
            set step [expr {$phase + $offset - $previous}]
            while {$step > $pi} {
                set offset [expr {$offset - 2 * $pi}]
                set step [expr {$step - 2 * $pi}]
            }
            while {$step < -$pi} {
                set offset [expr {$offset + 2 * $pi}]
                set step [expr {$step + 2 * $pi}]
            }
        }
        set previous [expr {$phase + $offset}]
        lappend out $previous
    }
    return $out
}

# Group delay -dphi/domega at every frequency: central differences inside,
# one-sided at the ends. The sweep must step well under half a period of
# the delay being measured, or the unwrapping aliases.
proc ::measure::group_delay {frequencies re im} {
    variable pi
    set f [numbers $frequencies "frequency" 2]
    increasing $f "frequency"
    set phase [unwrapped_phase $re $im]
    if {[llength $phase] != [llength $f]} {
        error "measure: [llength $f] frequencies but [llength $phase] response points"
    }
    set n [llength $f]
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        set a [expr {$i == 0 ? 0 : $i - 1}]
        set b [expr {$i == $n - 1 ? $n - 1 : $i + 1}]
        set dphi [expr {[lindex $phase $b] - [lindex $phase $a]}]
        set df [expr {[lindex $f $b] - [lindex $f $a]}]
        lappend out [expr {-$dphi / (2 * $pi * $df)}]
    }
    return $out
}

# Linear interpolation of y(x) at x0, inside the range of x only.
proc ::measure::at {xs ys x0} {
    set xs [numbers $xs "abscissa" 2]
    set ys [numbers $ys "ordinate" 2]
    set x0 [number $x0 "interpolation point"]
    increasing $xs "abscissa"
    if {[llength $xs] != [llength $ys]} {
        error "measure: abscissa and ordinate differ in length"
    }
    if {$x0 < [lindex $xs 0] || $x0 > [lindex $xs end]} {
        error "measure: $x0 lies outside [lindex $xs 0] .. [lindex $xs end]"
    }
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set x1 [lindex $xs $i]
        if {$x0 <= $x1} {
            set xa [lindex $xs [expr {$i - 1}]]
            set ya [lindex $ys [expr {$i - 1}]]
            set yb [lindex $ys $i]
            return [expr {$ya + ($yb - $ya) * ($x0 - $xa) / ($x1 - $xa)}]
        }
    }
}

# Values of ys whose xs lie in [low, high]; the band must hold two points.
proc ::measure::in_band {xs ys low high} {
    set out {}
    foreach x [numbers $xs "abscissa"] y [numbers $ys "ordinate"] {
        if {$x >= $low && $x <= $high} {
            lappend out $y
        }
    }
    if {[llength $out] < 2} {
        error "measure: fewer than two points in $low .. $high"
    }
    return $out
}

# ===========================================================================
# Figures of the delay line
# ===========================================================================

# Worst distance of each setting's delay from the straight line through the
# first and the last setting, and that line's span. Returns {worst span}.
proc ::measure::line_fit {delays {settings 13}} {
    set d [numbers $delays "setting delay" $settings]
    if {[llength $d] != $settings} {
        error "measure: [llength $d] setting delays, expected $settings"
    }
    set first [lindex $d 0]
    set span [expr {[lindex $d end] - $first}]
    set worst 0.0
    for {set n 0} {$n < $settings} {incr n} {
        set line [expr {$first + $span * $n / double($settings - 1)}]
        set residual [expr {abs([lindex $d $n] - $line)}]
        if {$residual > $worst} {
            set worst $residual
        }
    }
    return [list $worst $span]
}

# (max - min) / mean in percent; the mean must be positive.
proc ::measure::flatness_pct {values} {
    set v [numbers $values "delay" 2]
    set sum 0.0
    foreach x $v {
        set sum [expr {$sum + $x}]
    }
    set mean [expr {$sum / [llength $v]}]
    if {$mean <= 0} {
        error "measure: mean delay $mean is not positive"
    }
    set sorted [lsort -real $v]
    return [expr {100.0 * ([lindex $sorted end] - [lindex $sorted 0]) / $mean}]
}

# Highest less lowest.
proc ::measure::spread {values} {
    set v [lsort -real [numbers $values "value" 2]]
    return [expr {[lindex $v end] - [lindex $v 0]}]
}

# ===========================================================================
# Noise figure
# ===========================================================================

# Noise figure in dB from two output noise densities of one .noise run (in
# V^2/Hz): the total, and the part from the source resistor, which ngspice
# holds at the simulation temperature. Noise figure is defined for a source
# at 290 K, so the source part is scaled to 290 K before it is compared.
proc ::measure::noise_figure_db {total source temp_c} {
    set total [number $total "total output noise"]
    set source [number $source "source output noise"]
    set temp_c [number $temp_c "temperature"]
    set kelvin [expr {$temp_c + 273.15}]
    if {$source <= 0 || $total <= 0} {
        error "measure: noise densities must be positive"
    }
    if {$kelvin <= 0} {
        error "measure: temperature $temp_c C is below absolute zero"
    }
    if {$total < $source} {
        error "measure: total output noise $total is below the source's own $source"
    }
    set source_290 [expr {$source * 290.0 / $kelvin}]
    set factor [expr {1.0 + ($total - $source) / $source_290}]
    return [expr {10.0 * log10($factor)}]
}

# ===========================================================================
# Pulse delay
# ===========================================================================

# Energy centroid of v(t) - v(0) by the trapezoidal rule.
proc ::measure::energy_centroid {times values} {
    set t [numbers $times "time" 3]
    set v [numbers $values "sample" 3]
    increasing $t "time"
    if {[llength $t] != [llength $v]} {
        error "measure: [llength $t] times but [llength $v] samples"
    }
    set base [lindex $v 0]
    set energy 0.0
    set moment 0.0
    for {set i 1} {$i < [llength $t]} {incr i} {
        set ta [lindex $t [expr {$i - 1}]]
        set tb [lindex $t $i]
        set ea [expr {([lindex $v [expr {$i - 1}]] - $base) ** 2}]
        set eb [expr {([lindex $v $i] - $base) ** 2}]
        set dt [expr {$tb - $ta}]
        set energy [expr {$energy + 0.5 * ($ea + $eb) * $dt}]
        set moment [expr {$moment + 0.5 * ($ea * $ta + $eb * $tb) * $dt}]
    }
    if {$energy <= 0} {
        error "measure: the pulse holds no energy"
    }
    return [expr {$moment / $energy}]
}

# Delay of a pulse from input to output: the shift of its energy centroid,
# which for a linear network equals the group delay weighted by the pulse's
# energy spectrum at the output.
proc ::measure::pulse_delay {times input output} {
    return [expr {[energy_centroid $times $output] - [energy_centroid $times $input]}]
}

# ===========================================================================
# Compression
# ===========================================================================

# Amplitude of the tone at frequency in v(t) over the whole periods that fit
# in [from, to], from a DFT on a uniform grid interpolated from the samples.
proc ::measure::tone_amplitude {times values frequency from to} {
    variable pi
    set t [numbers $times "time" 3]
    set v [numbers $values "sample" 3]
    increasing $t "time"
    set frequency [number $frequency "tone frequency"]
    if {$frequency <= 0} {
        error "measure: tone frequency must be positive"
    }
    if {$from < [lindex $t 0] || $to > [lindex $t end] || $to <= $from} {
        error "measure: window $from .. $to is outside the record"
    }
    set periods [expr {int(floor(($to - $from) * $frequency + 1e-9))}]
    if {$periods < 2} {
        error "measure: fewer than two periods in the window"
    }
    set samples [expr {64 * $periods}]
    set length [expr {$periods / $frequency}]
    set re 0.0
    set im 0.0
    set index 1
    for {set i 0} {$i < $samples} {incr i} {
        set x [expr {$from + $length * $i / $samples}]
        while {[lindex $t $index] < $x} {
            incr index
        }
        set ta [lindex $t [expr {$index - 1}]]
        set tb [lindex $t $index]
        set va [lindex $v [expr {$index - 1}]]
        set vb [lindex $v $index]
        set y [expr {$va + ($vb - $va) * ($x - $ta) / ($tb - $ta)}]
        set phase [expr {2 * $pi * $frequency * $x}]
        set re [expr {$re + $y * cos($phase)}]
        set im [expr {$im + $y * sin($phase)}]
    }
    return [expr {2.0 * hypot($re, $im) / $samples}]
}

# Input level at which the gain has fallen 1 dB below its small-signal value,
# the gain of the lowest input level. Levels in dBm, ascending. Interpolates
# linearly between the two levels around the crossing; an error if the gain
# never falls 1 dB.
proc ::measure::compression_point {inputs outputs} {
    set p [numbers $inputs "input level" 3]
    set q [numbers $outputs "output level" 3]
    increasing $p "input level"
    if {[llength $p] != [llength $q]} {
        error "measure: [llength $p] input levels but [llength $q] output levels"
    }
    set small [expr {[lindex $q 0] - [lindex $p 0]}]
    set previous {}
    foreach x $p y $q {
        set drop [expr {$small - ($y - $x)}]
        if {$drop >= 1.0} {
            if {$previous eq {}} {
                error "measure: compressed at the lowest level"
            }
            lassign $previous xa da
            return [expr {$xa + ($x - $xa) * (1.0 - $da) / ($drop - $da)}]
        }
        set previous [list $x $drop]
    }
    error "measure: the gain never falls 1 dB (highest level [lindex $p end] dBm)"
}
