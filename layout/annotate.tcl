# ---------------------------------------------------------------------------
# annotate.tcl  extracted wiring capacitance on a leaf's schematic devices
# ---------------------------------------------------------------------------
# tclsh layout/annotate.tcl CELL SCHEMATIC EXTRACTED OUT
#
# Every transistor is simulated as Magic draws it, one device a finger with
# Magic's junction areas, because the kit's body network (rbodymod) is fixed
# per instance and does not scale with nf: a merged 88-finger switch gets one
# finger's body resistance. Magic's netlist renumbers the devices, so each
# finger takes its schematic device's name with an index (XM1 -> XM1_1,
# XM1_2 ..), drain and source in the schematic's order, and the benches
# probe fingers by those names. Resistors and capacitors are the
# schematic's, with every capacitor of Magic's extraction, whose nets
# signoff has named as the schematic's.

proc fail {message} {
    puts stderr "annotate: $message"
    exit 1
}

proc subckt_lines {file cell} {
    if {[catch {open $file r} channel]} {
        fail "cannot read $file"
    }
    set lines {}
    set inside 0
    foreach line [split [read $channel] "\n"] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} {
            set inside 1
        }
        if {!$inside} continue
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
        if {[regexp -nocase {^\.ends} $line]} {
            close $channel
            return $lines
        }
    }
    close $channel
    fail "$file holds no complete subcircuit $cell"
}

lassign $argv cell schematic extracted out wells
if {$out eq ""} {
    fail "usage: annotate.tcl CELL SCHEMATIC EXTRACTED OUT ?WELLS?"
}

# ---- schematic devices and nets ----
set devices {}
set nets {}
set header ""
foreach line [subckt_lines $schematic $cell] {
    set body [string trim [lindex [split $line "\$"] 0]]
    if {$body eq "" || [string index $body 0] eq "*"} continue
    if {[regexp -nocase {^\.subckt} $body]} {
        set header $body
        lappend nets {*}[lrange $body 2 end]
        continue
    }
    if {[regexp -nocase {^\.ends} $body]} continue
    lappend devices $body
    foreach token [lrange $body 1 end] {
        if {[string first = $token] < 0} {
            lappend nets $token
        }
    }
}
set nets [lsort -unique $nets]

# ---- Magic's fingers ----
# Each schematic transistor takes Magic's fingers of its model, length,
# gate, body and channel nets until their width adds up to its own (within
# 1 %, as LVS matches). A few internal nets are left under Magic's names
# (the M3 replicas' sources); such a net is paired once with the schematic
# net that the first finger on it stands for. Magic's dummies with every
# terminal on one rail carry no current and no charge and are left out; any
# other finger left over fails.
# Fingers of one device with the same junction areas are written once with
# m = their count: ngspice scales every stamp of the instance by m, its body
# resistors' too, which solves as that many fingers in parallel (the same
# operating point, AC and noise to every digit, tried on four fingers), in
# far less time. mult = m gives the kit's mismatch the fingers' total area.
proc mos_model {model} {
    return [regexp {^sky130_fd_pr__[np]fet_01v8} $model]
}

proc size {token key line} {
    if {![regexp "^${key}=(\\S+)$" $token -> value]} {
        return {}
    }
    set scale [dict create f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3]
    if {[regexp {^([-+0-9.eE]+)([fpnumk]?)$} $value -> number suffix] && [string is double -strict $number]} {
        return [expr {$number * ($suffix eq {} ? 1.0 : [dict get $scale $suffix])}]
    }
    fail "unreadable $key in '$line'"
}

proc parameters {tokens line} {
    set out [dict create]
    foreach token $tokens {
        if {[regexp {^(\w+)=} $token -> key]} {
            dict set out [string tolower $key] [size $token $key $line]
        }
    }
    return $out
}

proc near {a b} {
    return [expr {abs($a - $b) <= 0.01 * max(abs($a), abs($b)) + 1e-9}]
}

# Schematic net of Magic's net x, or {} when x may still be paired
proc mapped {x} {
    global netmap nets
    if {[dict exists $netmap $x]} {
        return [dict get $netmap $x]
    }
    if {$x in $nets} {
        return $x
    }
    return {}
}

proc pairs {x n} {
    global netmap nets
    set have [mapped $x]
    if {$have ne {}} {
        return [expr {$have eq $n}]
    }
    return [expr {$n ni [dict values $netmap]}]
}

set schematic_mos {}
foreach device $devices {
    set tokens [split [regsub -all {\s+} $device " "] " "]
    set model [lindex $tokens 5]
    if {![mos_model $model]} continue
    set p [parameters [lrange $tokens 6 end] $device]
    foreach key {w l} {
        if {![dict exists $p $key]} {
            fail "$schematic: no $key in '$device'"
        }
    }
    lappend schematic_mos [dict create name [lindex $tokens 0] nets [lrange $tokens 1 4] model $model \
                               w [dict get $p w] l [dict get $p l] line $device]
}

set magic_mos {}
foreach line [subckt_lines $extracted $cell] {
    set tokens [split [regsub -all {\s+} [string trim $line] " "] " "]
    if {[llength $tokens] < 6 || ![mos_model [lindex $tokens 5]]} continue
    set p [parameters [lrange $tokens 6 end] $line]
    foreach key {w l ad as pd ps} {
        if {![dict exists $p $key]} {
            fail "$extracted: no $key in '$line'"
        }
    }
    set raw [dict create]
    foreach token [lrange $tokens 6 end] {
        if {[regexp {^(\w+)=(\S+)$} $token -> key value]} {
            dict set raw [string tolower $key] $value
        }
    }
    lappend magic_mos [dict create nets [lrange $tokens 1 4] model [lindex $tokens 5] \
                           w [dict get $p w] l [dict get $p l] raw $raw line $line]
}
if {[llength $magic_mos] == 0} {
    fail "$extracted holds no transistors"
}

set netmap [dict create]
set used [lrepeat [llength $magic_mos] 0]
set fingers {}
set finger_count 0
foreach device $schematic_mos {
    lassign [dict get $device nets] d g s b
    set width 0.0
    set count 0
    set shapes [dict create]
    set index -1
    foreach finger $magic_mos {
        incr index
        if {[lindex $used $index]} continue
        if {[dict get $finger model] ne [dict get $device model] ||
            ![near [dict get $finger l] [dict get $device l]]} continue
        lassign [dict get $finger nets] fd fg fs fb
        if {![pairs $fg $g] || ![pairs $fb $b]} continue
        if {[pairs $fd $d] && [pairs $fs $s]} {
            set swap 0
        } elseif {[pairs $fd $s] && [pairs $fs $d]} {
            set swap 1
        } else {
            continue
        }
        foreach {x n} [list $fg $g $fb $b] {
            dict set netmap $x $n
        }
        if {$swap} {
            dict set netmap $fd $s
            dict set netmap $fs $d
        } else {
            dict set netmap $fd $d
            dict set netmap $fs $s
        }
        lset used $index 1
        incr count
        set raw [dict get $finger raw]
        set drain [expr {$swap ? "s" : "d"}]
        set source [expr {$swap ? "d" : "s"}]
        set shape [format "w=%s l=%s ad=%s as=%s pd=%s ps=%s" [dict get $raw w] [dict get $raw l] \
                       [dict get $raw a$drain] [dict get $raw a$source] [dict get $raw p$drain] [dict get $raw p$source]]
        dict incr shapes $shape
        set width [expr {$width + [dict get $finger w]}]
        if {$width > [dict get $device w] - 0.5 * [dict get $finger w]} break
    }
    if {![near $width [dict get $device w]]} {
        fail "$extracted: fingers of [format %.4g $width] um for [dict get $device w] um of '[dict get $device line]'"
    }
    set group 0
    dict for {shape copies} $shapes {
        incr group
        lappend fingers [format "%s_%d %s %s %s %s %s %s m=%d mult=%d" [dict get $device name] $group \
                             $d $g $s $b [dict get $device model] $shape $copies $copies]
    }
    incr finger_count $count
}
set inert 0
set index -1
foreach finger $magic_mos {
    incr index
    if {[lindex $used $index]} continue
    if {[llength [lsort -unique [dict get $finger nets]]] == 1} {
        incr inert
        continue
    }
    fail "$extracted: no schematic transistor for '[dict get $finger line]'"
}

# ---- Magic's capacitors ----
# A net that the schematic lacks carries no device (LVS matched): a resistor
# body or a dummy's floating piece. Each such node is removed by the
# star-mesh rule, C_ab = C_a C_b / sum C, exact for a node without devices.
set graph [dict create]
set total 0.0
set read 0
foreach line [subckt_lines $extracted $cell] {
    if {![regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> a b value]} continue
    foreach end {a b} {
        if {[dict exists $netmap [set $end]]} {
            set $end [dict get $netmap [set $end]]
        }
    }
    if {![string is double -strict $value] || $value < 0} {
        fail "$extracted: unreadable capacitance in '$line'"
    }
    incr read
    set total [expr {$total + $value}]
    if {$a eq $b} continue
    foreach {x y} [list $a $b $b $a] {
        set old [expr {[dict exists $graph $x $y] ? [dict get $graph $x $y] : 0.0}]
        dict set graph $x $y [expr {$old + $value}]
    }
}
if {$read == 0} {
    fail "$extracted holds no capacitors"
}
set floating 0
foreach node [dict keys $graph] {
    if {$node in $nets || $node eq "0"} continue
    incr floating
    set edges [dict get $graph $node]
    set sum 0.0
    dict for {other value} $edges {
        set sum [expr {$sum + $value}]
    }
    set others [dict keys $edges]
    if {$sum <= 0.0} {
        set others {}
    }
    foreach other [dict keys $edges] {
        dict unset graph $other $node
    }
    dict unset graph $node
    for {set i 0} {$i < [llength $others]} {incr i} {
        for {set j [expr {$i + 1}]} {$j < [llength $others]} {incr j} {
            set x [lindex $others $i]
            set y [lindex $others $j]
            set value [expr {[dict get $edges $x] * [dict get $edges $y] / $sum}]
            foreach {p q} [list $x $y $y $x] {
                set old [expr {[dict exists $graph $p $q] ? [dict get $graph $p $q] : 0.0}]
                dict set graph $p $q [expr {$old + $value}]
            }
        }
    }
}
set caps {}
set kept 0.0
foreach a [lsort [dict keys $graph]] {
    dict for {b value} [dict get $graph $a] {
        if {[string compare $a $b] < 0} {
            lappend caps [format "Cx%d %s %s %.6g" [llength $caps] $a $b $value]
            set kept [expr {$kept + $value}]
        }
    }
}

# ---- isolated p-wells ----
# The kit's pwell to deep n-well junction (diode_pw2dn, tt) at 1.3 V of
# reverse bias, node i's at tt: cj 0.382 fF/um2 and cjsw 0.360 fF/um at zero
# bias, over (1 + V/pb)^m.
set junctions {}
set wellsum 0.0
if {$wells ne ""} {
    if {[catch {open $wells r} channel]} {
        fail "cannot read $wells"
    }
    foreach line [split [read $channel] "\n"] {
        if {[string trim $line] eq ""} continue
        if {[llength $line] != 6 || [lindex $line 0] ne "well" ||
            ![string is double -strict [lindex $line 4]] ||
            ![string is double -strict [lindex $line 5]]} {
            fail "$wells: unreadable line '$line'"
        }
        lassign $line - leaf net ring area perimeter
        if {$leaf ne $cell} continue
        foreach node [list $net $ring] {
            if {$node ni $nets} {
                fail "$wells: well on $node, a net the schematic lacks"
            }
        }
        set reverse 1.3
        set value [expr {1e-15 * ($area * 0.382 / pow(1 + $reverse / 0.588, 0.340) +
                                  $perimeter * 0.360 / pow(1 + $reverse / 0.535, 0.234))}]
        lappend junctions [format "Cwell%d %s %s %.6g" [llength $junctions] $net $ring $value]
        set wellsum [expr {$wellsum + $value}]
    }
    close $channel
}

# ---- write ----
set channel [open $out w]
puts $channel "* $cell: schematic devices with Magic's extracted capacitance"
puts $channel "* generated by layout/annotate.tcl from $schematic and $extracted"
puts $channel $header
foreach device $devices {
    set model [lindex [regsub -all {\s+} $device " "] 5]
    if {![mos_model $model]} {
        puts $channel $device
    }
}
foreach finger $fingers {
    puts $channel $finger
}
foreach cap [concat $caps $junctions] {
    puts $channel $cap
}
puts $channel ".ends $cell"
close $channel
puts [format "annotate: %s, %d transistors as %d fingers in %d instances (%d inert dummies left out), %d other devices, %d capacitors, %.1f of %.1f fF kept, %d floating nodes removed, %d well junctions of %.1f fF" \
          $cell [llength $schematic_mos] $finger_count [llength $fingers] $inert [expr {[llength $devices] - [llength $schematic_mos]}] \
          [llength $caps] [expr {$kept * 1e15}] [expr {$total * 1e15}] $floating \
          [llength $junctions] [expr {$wellsum * 1e15}]]
