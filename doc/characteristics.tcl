# ---------------------------------------------------------------------------
# characteristics.tcl  datasheet tables from a sign-off run's values
# ---------------------------------------------------------------------------
# tclsh doc/characteristics.tcl DATASHEET RUN
# Rewrites the tables between the markers in DATASHEET from the values.csv
# and table.md that `signoff run` leaves under build/signoff/*/spec. RUN
# names the run in the tables' introduction (for example "CI of 1a2b3c4");
# the trim codes come from the channel bench's logs of the same run.
# Statuses are signoff's own words from table.md; a missing file, row or
# marker stops the script.

set root [file normalize [file join [file dirname [info script]] ..]]
set corners {tt ss_cold ss_hot ff_cold}

# ---------------------------------------------------------------------------
# Netlist of each bench
# ---------------------------------------------------------------------------
# extracted: only drawn leaves, kit devices and the lumped coils; mixed: drawn
# leaves beside schematic blocks; schematic: no drawn leaf; model: the
# Verilog-A channel; logic: RTL or the routed control block.
set netlists {
    channel mixed pulse mixed untrimmed mixed p1db mixed
    pulse_level mixed cell_op mixed sum_op mixed
    apcell_ac extracted link_ac extracted servo_loop extracted
    tap_ac extracted cell_step extracted term_ac extracted
    lna_ac schematic lna_op schematic lna_loop schematic startup schematic bias_loop schematic
    model model logic logic flow logic ctrl_tr schematic
}

proc fail {message} {
    puts stderr "characteristics: $message"
    exit 1
}

proc slurp {path} {
    if {[catch {open $path r} handle]} {
        fail "cannot read $path"
    }
    set text [read $handle]
    close $handle
    return $text
}

# ---------------------------------------------------------------------------
# Rows of the configurations: name -> {bench about stretch}
# ---------------------------------------------------------------------------
proc rows {paths} {
    set out [dict create]
    set order {}
    foreach path $paths {
        foreach block [lrange [split [string map {"\[\[spec\]\]" \x01} [slurp $path]] \x01] 1 end] {
            if {![regexp -line {^name\s*=\s*"([^"]+)"} $block -> name]
                    || ![regexp -line {^figure\s*=\s*"([^".]+)\.[^"]+"} $block -> bench]
                    || ![regexp -line {^about\s*=\s*"([^"]+)"} $block -> about]} {
                fail "a row in $path lacks its name, figure or about"
            }
            set stretch [regexp -line {^stretch\s*=\s*true} $block]
            dict set out $name [list $bench $about $stretch]
            lappend order $name
        }
    }
    return [list $order $out]
}

# ---------------------------------------------------------------------------
# A run's values and table
# ---------------------------------------------------------------------------
# values: row -> corner -> list of values; a sample's value is kept under its
# corner; a statistic ("tt, sigma of 30 samples") under its corner too.
proc values {path} {
    set out [dict create]
    set lines [split [string trim [slurp $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "$path does not start with the values header"
    }
    foreach line [lrange $lines 1 end] {
        if {[regexp {^([^,]+),"([^"]*)",([^,]+),([^,]*),([^,]*)$} $line -> row where value unit netlist]
                || [regexp {^([^,]+),([^,]*),([^,]+),([^,]*),([^,]*)$} $line -> row where value unit netlist]} {
            if {![string is double -strict $value]} {
                fail "$path: '$value' of $row is not a number"
            }
            set corner [lindex [split $where " ,"] 0]
            set here {}
            if {[dict exists $out $row $corner]} {
                set here [dict get $out $row $corner]
            }
            lappend here $value
            dict set out $row $corner $here
            dict set out $row unit $unit
        } else {
            fail "$path: cannot read '$line'"
        }
    }
    return $out
}

# table: about -> {limit status}
proc table {path} {
    set out [dict create]
    foreach line [lrange [split [string trim [slurp $path]] \n] 2 end] {
        set cells [lmap cell [split [string trim $line |] |] {string trim $cell}]
        if {[llength $cells] != 8} {
            fail "$path: cannot read '$line'"
        }
        dict set out [lindex $cells 0] [list [lindex $cells 1] [lindex $cells 7]]
    }
    return $out
}

proc figure {value} {
    set magnitude [expr {abs($value)}]
    if {$magnitude >= 100} {
        return [format %.1f $value]
    } elseif {$magnitude >= 10} {
        return [format %.2f $value]
    } elseif {$magnitude >= 1 || $magnitude == 0} {
        return [format %.2f $value]
    }
    return [format %.3f $value]
}

# one corner's cell: a value, or the least to the greatest of several
proc cell {values} {
    if {[llength $values] == 0} {
        return ""
    }
    set sorted [lsort -real $values]
    if {[llength $sorted] == 1} {
        return [figure [lindex $sorted 0]]
    }
    return "[figure [lindex $sorted 0]] to [figure [lindex $sorted end]]"
}

# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------
proc markdown {order rows values table netlists corners} {
    set out {}
    lappend out "| row | limit | [join $corners { | }] | unit | netlist | status |"
    lappend out "|[string repeat ---| [expr {[llength $corners] + 5}]]"
    foreach name $order {
        lassign [dict get $rows $name] bench about stretch
        if {![dict exists $table $about]} {
            fail "row $name is not in the run's table"
        }
        lassign [dict get $table $about] limit status
        if {![dict exists $netlists $bench]} {
            fail "bench $bench of row $name has no netlist class"
        }
        set line "| $about | $limit |"
        set unit ""
        foreach corner $corners {
            set here {}
            if {[dict exists $values $name $corner]} {
                set here [dict get $values $name $corner]
            }
            append line " [cell $here] |"
        }
        if {[dict exists $values $name unit]} {
            set unit [dict get $values $name unit]
        }
        append line " $unit | [dict get $netlists $bench] | $status |"
        lappend out $line
    }
    return [join $out \n]
}

# trim codes of the channel bench at each corner, from its log
proc trim_table {spec corners} {
    set out {}
    lappend out "| corner | ratio words, cells 1 to 6 | gain code | mean state ratio (dB) |"
    lappend out "|---|---|---|---|"
    foreach corner $corners {
        set log [slurp [file join $spec channel $corner command.log]]
        if {![regexp -line {^trim: ((?:\d+ ){6})gain (\d+)$} $log -> words gain]
                || ![regexp -line {^trim_mean_ratio_db = (\S+)$} $log -> mean]} {
            fail "the channel log of $corner has no trim line"
        }
        lappend out "| $corner | [string trim $words] | $gain | [format %.3f $mean] |"
    }
    return [join $out \n]
}

proc replace {text marker body} {
    set begin "<!-- $marker begin -->"
    set end "<!-- $marker end -->"
    set from [string first $begin $text]
    set to [string first $end $text]
    if {$from < 0 || $to < $from} {
        fail "the datasheet has no $marker markers"
    }
    return "[string range $text 0 [expr {$from + [string length $begin] - 1}]]\n$body\n[string range $text $to end]"
}

if {[llength $argv] != 2} {
    fail "usage: tclsh doc/characteristics.tcl DATASHEET RUN"
}
lassign $argv datasheet run

lassign [rows [list $root/signoff/tobttd.limits.toml]] locked_order locked
lassign [rows [list $root/signoff/tobttd.toml]] project_order project
lassign [rows [list $root/signoff/core.toml]] core_order core

set main_values [values $root/build/signoff/tobttd/spec/values.csv]
set main_table [table $root/build/signoff/tobttd/spec/table.md]
set core_values [values $root/build/signoff/core/spec/values.csv]
set core_table [table $root/build/signoff/core/spec/table.md]

set text [slurp $datasheet]
set text [replace $text run "The tables below come from the $run."]
set text [replace $text specification [markdown $locked_order $locked $main_values $main_table $netlists $corners]]
set text [replace $text project [markdown $project_order $project $main_values $main_table $netlists $corners]]
set text [replace $text leaves [markdown $core_order $core $core_values $core_table $netlists $corners]]
set text [replace $text trim [trim_table $root/build/signoff/tobttd/spec $corners]]
set handle [open $datasheet w]
puts -nonewline $handle $text
close $handle
