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
# Pulse arrival in the band
# ===========================================================================

# Zero-phase band filter: flat from low to high, raised-cosine skirts of
# width skirt outside. Returns {W dW/df}.
proc ::measure::band_window {f low high skirt} {
    variable pi
    set a [expr {$pi / (2.0 * $skirt)}]
    if {$f >= $low && $f <= $high} {
        return {1.0 0.0}
    }
    if {$f > $low - $skirt && $f < $low} {
        set x [expr {$a * ($low - $f)}]
        return [list [expr {cos($x) ** 2}] [expr {$a * sin(2 * $x)}]]
    }
    if {$f > $high && $f < $high + $skirt} {
        set x [expr {$a * ($f - $high)}]
        return [list [expr {cos($x) ** 2}] [expr {-$a * sin(2 * $x)}]]
    }
    return {0.0 0.0}
}

# Energy centroid and RMS duration of a record after the band filter, both
# found in the frequency domain. The record is taken as piecewise linear and
# held at its end values outside, so its spectrum is exact, X = -S / w^2 with
# S the sum of the slope changes times exp(-jwt). Holding the ends matters:
# a level left when the record stops (a bias settling behind the DC block)
# would, cut to zero, be a step whose 1/f spectrum reaches into the band.
# Returns {centroid rms}.
proc ::measure::band_centroid {times values low high skirt} {
    variable pi
    set t [numbers $times "time" 3]
    set v [numbers $values "sample" 3]
    increasing $t "time"
    if {[llength $t] != [llength $v]} {
        error "measure: [llength $t] times but [llength $v] samples"
    }
    set n [llength $t]
    set start [lindex $t 0]
    set length [expr {[lindex $t end] - $start}]

    # sampling must resolve the top of the filter
    set top [expr {$high + $skirt}]
    for {set i 1} {$i < $n} {incr i} {
        set step [expr {[lindex $t $i] - [lindex $t [expr {$i - 1}]]}]
        if {$step > 1.0 / (8 * $top)} {
            error "measure: a time step of $step s is too coarse for [format %g $top] Hz"
        }
    }

    # slope changes at the samples
    set knots {}
    set weights {}
    set previous 0.0
    for {set i 0} {$i < $n} {incr i} {
        if {$i < $n - 1} {
            set slope [expr {([lindex $v [expr {$i + 1}]] - [lindex $v $i]) \
                                 / ([lindex $t [expr {$i + 1}]] - [lindex $t $i])}]
        } else {
            set slope 0.0
        }
        set change [expr {$slope - $previous}]
        if {$change != 0} {
            lappend knots [expr {[lindex $t $i] - $start}]
            lappend weights $change
        }
        set previous $slope
    }

    # frequency grid fine enough for a record and filter of this length
    set span [expr {2 * $length + 1.0 / $skirt}]
    set points [expr {int(ceil(4 * ($top - $low + $skirt) * $span)) + 1}]
    set df [expr {($top - $low + $skirt) / ($points - 1)}]
    set energy 0.0
    set moment 0.0
    set second 0.0
    for {set k 1} {$k < $points - 1} {incr k} {
        set f [expr {$low - $skirt + $k * $df}]
        lassign [band_window $f $low $high $skirt] w dw
        set w2pi [expr {2 * $pi * $f}]
        set sre 0.0
        set sim 0.0
        set dre 0.0
        set dim 0.0
        foreach x $knots c $weights {
            set phase [expr {$w2pi * $x}]
            set cr [expr {$c * cos($phase)}]
            set ci [expr {-$c * sin($phase)}]
            set sre [expr {$sre + $cr}]
            set sim [expr {$sim + $ci}]
            set dre [expr {$dre + $x * $ci}]
            set dim [expr {$dim - $x * $cr}]
        }
        # X = -S / w^2, dX/dw = 2 S / w^3 - S' / w^2, S' = dS/dw
        set w4 [expr {$w2pi ** 4}]
        set xx [expr {($sre * $sre + $sim * $sim) / $w4}]
        set energy [expr {$energy + $w * $w * $xx}]
        set moment [expr {$moment - $w * $w * ($sre * $dim - $sim * $dre) / $w4}]
        set xre [expr {-$sre / $w2pi ** 2}]
        set xim [expr {-$sim / $w2pi ** 2}]
        set xdre [expr {2 * $sre / $w2pi ** 3 - $dre / $w2pi ** 2}]
        set xdim [expr {2 * $sim / $w2pi ** 3 - $dim / $w2pi ** 2}]
        set dwdw [expr {$dw / (2 * $pi)}]
        set yre [expr {$dwdw * $xre + $w * $xdre}]
        set yim [expr {$dwdw * $xim + $w * $xdim}]
        set second [expr {$second + $yre * $yre + $yim * $yim}]
    }
    if {$energy <= 0} {
        error "measure: the record holds no energy in [format %g $low] .. [format %g $high] Hz"
    }
    set centroid [expr {$moment / $energy}]
    set rms [expr {sqrt(max(0.0, $second / $energy - $centroid * $centroid))}]
    if {$centroid - 3 * $rms < 0 || $centroid + 3 * $rms > $length} {
        error "measure: the burst is not inside the record (centroid [format %.4g [expr {$start + $centroid}]] s, rms [format %.3g $rms] s)"
    }
    return [list [expr {$start + $centroid}] $rms]
}

# Delay of a pulse from input to output in the band: the shift of the energy
# centroid of both records after the same zero-phase filter. The filter is
# real and even in frequency, so it moves no phase, and the centroid of a
# filtered record is its group delay averaged with the weight W^2 |X|^2. A
# Gaussian burst's own group delay is its centre at every frequency, so the
# shift is the network's group delay weighted by the output's in-band energy
# spectrum, which is centred on 4 GHz. A baseband tail from rectification
# and a second harmonic lie outside the skirts and get no weight.
proc ::measure::band_arrival {times input output {low 3.1e9} {high 4.8e9} {skirt 0.3e9}} {
    set low [number $low "band start"]
    set high [number $high "band stop"]
    set skirt [number $skirt "skirt"]
    if {$low - $skirt <= 0 || $high <= $low || $skirt <= 0} {
        error "measure: band $low .. $high Hz with skirts of $skirt Hz is not a band"
    }
    set in [lindex [band_centroid $times $input $low $high $skirt] 0]
    set out [lindex [band_centroid $times $output $low $high $skirt] 0]
    return [expr {$out - $in}]
}

# Largest distance between paired values of two equal lists.
proc ::measure::worst_gap {values references} {
    set a [numbers $values "value"]
    set b [numbers $references "reference"]
    if {[llength $a] != [llength $b]} {
        error "measure: [llength $a] values but [llength $b] references"
    }
    set worst 0.0
    foreach x $a y $b {
        set worst [expr {max($worst, abs($x - $y))}]
    }
    return $worst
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

# Input levels for compression_point, chosen as they are measured. The gain
# command takes an input level in dBm and returns the output level in dBm,
# and reference is the small-signal gain in dB from an AC analysis.
# The first level is stepped down 10 dB at a time until its gain agrees
# with the reference within tolerance, so that the points above it measure
# compression and not the bench's accuracy. Each next level is aimed at the
# 1 dB point by a third-order law from the last drop, 2 to 8 dB up. Once the
# point is bracketed, a power law through the bracket's ends aims the next
# level, kept 1 dB inside them, until the ends lie at most 2 dB apart. The
# laws only choose where to measure, and the figure interpolates measured
# points. Returns {inputs outputs}, ascending.
proc ::measure::compression_search {gain reference first lowest highest {tolerance 0.1} {tones 10}} {
    set reference [number $reference "small-signal gain"]
    set level [number $first "first level"]
    set count 0

    # small-signal reference level
    while {1} {
        if {$level < $lowest} {
            error "measure: no level down to $lowest dBm has the small-signal gain of $reference dB within $tolerance dB"
        }
        set out [number [{*}$gain $level] "output level at $level dBm"]
        incr count
        if {abs(($out - $level) - $reference) <= $tolerance} {
            break
        }
        set level [expr {$level - 10.0}]
    }
    set small [expr {$out - $level}]
    set points [list [list $level $out]]

    # aim at the 1 dB point, then narrow the bracket
    set target [expr {1 - 10 ** (-1 / 20.0)}]
    set below [list $level 0.0]
    set above {}
    while {$above eq {} || [lindex $above 0] - [lindex $below 0] > 2.0 + 1e-9} {
        if {$count >= $tones} {
            error "measure: no 1 dB bracket within $tones levels"
        }
        lassign $below low drop
        set shortfall [expr {1 - 10 ** (-$drop / 20.0)}]
        if {$above eq {}} {
            if {$drop < 0.05} {
                set step 8.0
            } else {
                set step [expr {min(8.0, max(2.0, 10 * log10($target / $shortfall)))}]
            }
            set level [expr {$low + $step}]
            if {$level > $highest} {
                error "measure: the gain never falls 1 dB (highest level $highest dBm)"
            }
        } else {
            lassign $above high high_drop
            if {$drop < 0.05} {
                set level [expr {0.5 * ($low + $high)}]
            } else {
                set high_shortfall [expr {1 - 10 ** (-$high_drop / 20.0)}]
                set slope [expr {log10($high_shortfall / $shortfall) / ($high - $low)}]
                set level [expr {$low + log10($target / $shortfall) / $slope}]
            }
            set level [expr {min($high - 1.0, max($low + 1.0, $level))}]
        }
        set out [number [{*}$gain $level] "output level at $level dBm"]
        incr count
        lappend points [list $level $out]
        set drop [expr {$small - ($out - $level)}]
        if {$drop >= 1.0} {
            set above [list $level $drop]
        } else {
            set below [list $level $drop]
        }
    }
    set points [lsort -real -index 0 $points]
    set inputs {}
    set outputs {}
    foreach point $points {
        lappend inputs [lindex $point 0]
        lappend outputs [lindex $point 1]
    }
    return [list $inputs $outputs]
}
