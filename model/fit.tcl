# ---------------------------------------------------------------------------
# fit.tcl  block responses to the channel model's parameters
# ---------------------------------------------------------------------------
# Responses are lists of frequencies and of real and imaginary parts. Every
# procedure raises an error on a short, ragged, non-numeric or zero input,
# and on a fit that lands outside the model's form (a pole in the right
# half plane), rather than return parameters that could pass a row.

namespace eval ::fit {
    variable pi 3.14159265358979323846
}

# ===========================================================================
# Inputs and weights
# ===========================================================================

proc ::fit::check {freq re im what} {
    set freq [measure::numbers $freq "$what frequency" 3]
    measure::increasing $freq "$what frequency"
    set re [measure::numbers $re "$what real part" 3]
    set im [measure::numbers $im "$what imaginary part" 3]
    if {[llength $re] != [llength $freq] || [llength $im] != [llength $freq]} {
        error "fit: $what has [llength $freq] frequencies, [llength $re] real and [llength $im] imaginary parts"
    }
    foreach x $re y $im {
        if {$x == 0 && $y == 0} {
            error "fit: $what has a zero response point"
        }
    }
    return [list $freq $re $im]
}

# Weight of each point: the band counts once, and the points near 4 GHz,
# where the model is compared with the transistors, five times.
proc ::fit::weight {f} {
    return [expr {1.0 + 4.0 * exp(-pow(($f - 4e9) / 0.4e9, 2))}]
}

# Solves A x = b by Gaussian elimination with partial pivoting.
proc ::fit::solve {matrix rhs} {
    set n [llength $rhs]
    for {set c 0} {$c < $n} {incr c} {
        set best $c
        for {set r [expr {$c + 1}]} {$r < $n} {incr r} {
            if {abs([lindex $matrix $r $c]) > abs([lindex $matrix $best $c])} {
                set best $r
            }
        }
        if {abs([lindex $matrix $best $c]) < 1e-300} {
            error "fit: singular normal equations"
        }
        if {$best != $c} {
            set row [lindex $matrix $c]
            lset matrix $c [lindex $matrix $best]
            lset matrix $best $row
            set value [lindex $rhs $c]
            lset rhs $c [lindex $rhs $best]
            lset rhs $best $value
        }
        for {set r [expr {$c + 1}]} {$r < $n} {incr r} {
            set factor [expr {[lindex $matrix $r $c] / [lindex $matrix $c $c]}]
            for {set k $c} {$k < $n} {incr k} {
                lset matrix $r $k [expr {[lindex $matrix $r $k] - $factor * [lindex $matrix $c $k]}]
            }
            lset rhs $r [expr {[lindex $rhs $r] - $factor * [lindex $rhs $c]}]
        }
    }
    set x [lrepeat $n 0.0]
    for {set r [expr {$n - 1}]} {$r >= 0} {incr r -1} {
        set sum [lindex $rhs $r]
        for {set k [expr {$r + 1}]} {$k < $n} {incr k} {
            set sum [expr {$sum - [lindex $matrix $r $k] * [lindex $x $k]}]
        }
        lset x $r [expr {$sum / [lindex $matrix $r $r]}]
    }
    return $x
}

# Weighted least squares over rows {coefficients rhs weight}
proc ::fit::least_squares {rows} {
    set n [llength [lindex $rows 0 0]]
    set matrix [lrepeat $n [lrepeat $n 0.0]]
    set rhs [lrepeat $n 0.0]
    foreach row $rows {
        lassign $row a y w
        for {set i 0} {$i < $n} {incr i} {
            for {set j 0} {$j < $n} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + $w * [lindex $a $i] * [lindex $a $j]}]
            }
            lset rhs $i [expr {[lindex $rhs $i] + $w * [lindex $a $i] * $y}]
        }
    }
    return [solve $matrix $rhs]
}

# ===========================================================================
# Linear forms
# ===========================================================================

# Y = g + jwc for a node's loading, or Z = r + jwl for a coil: {g c}
proc ::fit::shunt {freq re im {what "admittance"}} {
    variable pi
    lassign [check $freq $re $im $what] freq re im
    set rows {}
    foreach f $freq x $re y $im {
        set w [expr {2 * $pi * $f}]
        lappend rows [list {1.0 0.0} $x [weight $f]] [list [list 0.0 $w] $y [weight $f]]
    }
    return [least_squares $rows]
}

# A node's loading Y = g + s c + s cb / (1 + s tb): a conductance, a
# capacitance and a series branch (M1's gate behind Cg and its degeneration
# look like one). tb is searched on a logarithmic grid, then narrowed by a
# fixed number of golden-section steps; g, c and cb are linear for each tb.
# A branch with negative capacitance is not passive, so such a tb is left
# out and the plain g + s c stands if no tb gives a passive branch.
# Returns {g c cb tb}.
proc ::fit::node {freq re im {what "node admittance"}} {
    lassign [check $freq $re $im $what] freq re im
    lassign [shunt $freq $re $im $what] g c
    set best [list $g $c 0.0 1e-12 [node_cost $freq $re $im [list $g $c 0.0 1e-12]]]
    set grid {}
    for {set i 0} {$i <= 200} {incr i} {
        lappend grid [expr {1e-13 * pow(1e5, $i / 200.0)}]
    }
    set index -1
    foreach tb $grid candidate [lmap tb $grid {node_at_tb $freq $re $im $tb}] {
        incr index
        if {$candidate ne {} && [lindex $candidate end] < [lindex $best end]} {
            set best $candidate
            set where $index
        }
    }
    if {[info exists where]} {
        set low [lindex $grid [expr {max($where - 1, 0)}]]
        set high [lindex $grid [expr {min($where + 1, 200)}]]
        set ratio [expr {(sqrt(5.0) - 1) / 2}]
        for {set step 0} {$step < 40} {incr step} {
            set a [expr {$high - $ratio * ($high - $low)}]
            set b [expr {$low + $ratio * ($high - $low)}]
            set fa [node_at_tb $freq $re $im $a]
            set fb [node_at_tb $freq $re $im $b]
            set ca [expr {$fa eq {} ? 1e300 : [lindex $fa end]}]
            set cb [expr {$fb eq {} ? 1e300 : [lindex $fb end]}]
            if {$ca < $cb} {
                set high $b
                if {$ca < [lindex $best end]} {
                    set best $fa
                }
            } else {
                set low $a
                if {$cb < [lindex $best end]} {
                    set best $fb
                }
            }
        }
    }
    return [lrange $best 0 3]
}

# {g c cb tb cost} for one tb, or {} when the branch is not passive
proc ::fit::node_at_tb {freq re im tb} {
    variable pi
    set rows {}
    foreach f $freq x $re y $im {
        set w [expr {2 * $pi * $f}]
        set wt [expr {$w * $tb}]
        set d [expr {1.0 + $wt * $wt}]
        # s / (1 + s tb) = (w^2 tb + j w) / (1 + (w tb)^2)
        set m2 [expr {$x * $x + $y * $y}]
        set weight [expr {[weight $f] / $m2}]
        lappend rows [list [list 1.0 0.0 [expr {$w * $wt / $d}]] $x $weight]
        lappend rows [list [list 0.0 $w [expr {$w / $d}]] $y $weight]
    }
    lassign [least_squares $rows] g c cb
    if {$cb < 0} {
        return {}
    }
    return [list $g $c $cb $tb [node_cost $freq $re $im [list $g $c $cb $tb]]]
}

proc ::fit::node_at {f g c cb tb} {
    variable pi
    set w [expr {2 * $pi * $f}]
    set wt [expr {$w * $tb}]
    set d [expr {1.0 + $wt * $wt}]
    return [list [expr {$g + $cb * $w * $wt / $d}] [expr {$w * $c + $cb * $w / $d}]]
}

proc ::fit::node_cost {freq re im parameters} {
    set sum 0.0
    foreach f $freq x $re y $im {
        lassign [node_at $f {*}$parameters] a b
        set sum [expr {$sum + [weight $f] * (pow($a - $x, 2) + pow($b - $y, 2)) / ($x * $x + $y * $y)}]
    }
    return $sum
}

# ===========================================================================
# Second-order sections
# ===========================================================================

# One section N/D with N = 1 - dz s/wz + (s/wz)^2 and D = 1 + dp s/wp +
# (s/wp)^2: poles in the left half plane for dp > 0, zeros in the right half
# plane for dz > 0 (an all-pass has fz = fp and dz = dp). Returns {re im}.
proc ::fit::section_at {f fp dp fz dz} {
    set a [expr {double($f) / $fp}]
    set b [expr {double($f) / $fz}]
    set nr [expr {1.0 - $b * $b}]
    set ni [expr {-$dz * $b}]
    set dr [expr {1.0 - $a * $a}]
    set di [expr {$dp * $a}]
    set d2 [expr {$dr * $dr + $di * $di}]
    return [list [expr {($nr * $dr + $ni * $di) / $d2}] [expr {($ni * $dr - $nr * $di) / $d2}]]
}

# |N/D| of a section at 4 GHz, where every section is scaled to unit
# magnitude so that a block's gain is its gain at 4 GHz
proc ::fit::level {fp dp fz dz} {
    lassign [section_at 4e9 $fp $dp $fz $dz] x y
    return [expr {hypot($x, $y)}]
}

# gain times a cascade of sections, each {fp dp fz dz}
proc ::fit::sections_at {f gain sections} {
    set re [expr {double($gain)}]
    set im 0.0
    foreach section $sections {
        set re [expr {$re / [level {*}$section]}]
        set im [expr {$im / [level {*}$section]}]
        lassign [section_at $f {*}$section] x y
        set next [expr {$re * $x - $im * $y}]
        set im [expr {$re * $y + $im * $x}]
        set re $next
    }
    return [list $re $im]
}

# Fit variables {ln fp ln dp ln fz dz} per section, frequencies in GHz so
# that every variable is of order one
proc ::fit::unpack {variables} {
    set sections {}
    foreach {lfp ldp lfz dz} $variables {
        lappend sections [list [expr {exp($lfp) * 1e9}] [expr {exp($ldp)}] [expr {exp($lfz) * 1e9}] $dz]
    }
    return $sections
}

proc ::fit::pack {sections} {
    set out {}
    foreach section $sections {
        lassign $section fp dp fz dz
        lappend out [expr {log($fp / 1e9)}] [expr {log($dp)}] [expr {log($fz / 1e9)}] $dz
    }
    return $out
}

# Weighted relative residuals {re im ...} of the best real gain times the
# sections; returns {gain residuals}.
proc ::fit::residuals {freq re im variables} {
    set sections [unpack $variables]
    set shapes {}
    set top 0.0
    set bottom 0.0
    foreach f $freq x $re y $im {
        lassign [sections_at $f 1.0 $sections] pr pm
        set w [expr {[weight $f] / ($x * $x + $y * $y)}]
        set top [expr {$top + $w * ($pr * $x + $pm * $y)}]
        set bottom [expr {$bottom + $w * ($pr * $pr + $pm * $pm)}]
        lappend shapes $pr $pm
    }
    set gain [expr {$top / $bottom}]
    set out {}
    foreach f $freq x $re y $im {pr pm} $shapes {
        # (gain P - T) / T
        set m2 [expr {$x * $x + $y * $y}]
        set er [expr {$gain * $pr - $x}]
        set ei [expr {$gain * $pm - $y}]
        set scale [expr {sqrt([weight $f])}]
        lappend out [expr {$scale * ($er * $x + $ei * $y) / $m2}] [expr {$scale * ($ei * $x - $er * $y) / $m2}]
    }
    return [list $gain $out]
}

proc ::fit::cost {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    return $sum
}

# Levenberg-Marquardt from one start, a fixed number of steps: {variables cost}
proc ::fit::descend {freq re im variables steps} {
    set n [llength $variables]
    set lambda 1e-3
    set current [lindex [residuals $freq $re $im $variables] 1]
    set cost [cost $current]
    for {set step 0} {$step < $steps} {incr step} {
        set columns {}
        for {set k 0} {$k < $n} {incr k} {
            set moved $variables
            lset moved $k [expr {[lindex $moved $k] + 1e-6}]
            set column {}
            foreach a [lindex [residuals $freq $re $im $moved] 1] b $current {
                lappend column [expr {($a - $b) / 1e-6}]
            }
            lappend columns $column
        }
        set normal {}
        set gradient {}
        for {set i 0} {$i < $n} {incr i} {
            set row {}
            for {set j 0} {$j < $n} {incr j} {
                set sum 0.0
                foreach a [lindex $columns $i] b [lindex $columns $j] {
                    set sum [expr {$sum + $a * $b}]
                }
                lappend row $sum
            }
            lappend normal $row
            set sum 0.0
            foreach a [lindex $columns $i] r $current {
                set sum [expr {$sum - $a * $r}]
            }
            lappend gradient $sum
        }
        set improved 0
        while {$lambda < 1e12} {
            set damped $normal
            for {set i 0} {$i < $n} {incr i} {
                lset damped $i $i [expr {[lindex $normal $i $i] * (1.0 + $lambda) + 1e-30}]
            }
            if {[catch {solve $damped $gradient} delta]} {
                set lambda [expr {$lambda * 4}]
                continue
            }
            set trial {}
            foreach v $variables d $delta {
                lappend trial [expr {$v + $d}]
            }
            if {[catch {lindex [residuals $freq $re $im $trial] 1} next] || [catch {cost $next} trial_cost]
                    || $trial_cost != $trial_cost || $trial_cost >= $cost} {
                set lambda [expr {$lambda * 4}]
                continue
            }
            set variables $trial
            set current $next
            set relative [expr {($cost - $trial_cost) / $cost}]
            set cost $trial_cost
            set lambda [expr {$lambda / 3}]
            set improved 1
            break
        }
        if {!$improved || $relative < 1e-12} {
            break
        }
    }
    return [list $variables $cost]
}

# T = gain N1/D1 N2/D2 ...: {gain {fp dp fz dz} ...}, the best of the given
# starts (lists of sections) among those whose every section lands inside
# the form, with its poles in the left half plane.
proc ::fit::sections {freq re im starts {what "response"}} {
    lassign [check $freq $re $im $what] freq re im
    set best {}
    set rejected {}
    foreach start $starts {
        lassign [descend $freq $re $im [pack $start] 300] variables cost
        set inside 1
        foreach section [unpack $variables] {
            lassign $section fp dp fz dz
            if {!($dp > 1e-3 && $dp < 1e6 && $fp > 1e6 && $fp < 1e15 && $fz > 1e6 && $fz < 1e15)} {
                set inside 0
                lappend rejected $section
            }
        }
        if {$inside && ($best eq {} || $cost < [lindex $best 1])} {
            set best [list $variables $cost]
        }
    }
    if {$best eq {}} {
        error "fit: $what lands outside the section's form from every start ([join $rejected {, }])"
    }
    set sections [unpack [lindex $best 0]]
    lassign [residuals $freq $re $im [lindex $best 0]] gain
    return [concat [list $gain] $sections]
}

# Columns {re im} of gain times sections over a list of frequencies
proc ::fit::evaluate {freq gain sections} {
    set re {}
    set im {}
    foreach f $freq {
        lassign [sections_at $f $gain $sections] x y
        lappend re $x
        lappend im $y
    }
    return [list $re $im]
}

proc ::fit::evaluate_node {freq g c cb tb} {
    set re {}
    set im {}
    foreach f $freq {
        lassign [node_at $f $g $c $cb $tb] x y
        lappend re $x
        lappend im $y
    }
    return [list $re $im]
}
