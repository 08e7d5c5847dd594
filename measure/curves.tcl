# ---------------------------------------------------------------------------
# curves.tcl  benches' curve tables for the datasheet
# ---------------------------------------------------------------------------
# A table is a title line "# bench NAME, corner NAME", a line of column
# names and rows of numbers. The reader fails on anything else, so a plot
# never draws a table that a bench cut short or garbled.

namespace eval ::curves {}

proc ::curves::write {path bench corner columns rows} {
    if {![regexp {^\S+$} $bench] || ![regexp {^\S+$} $corner]} {
        error "curves: bench '$bench' and corner '$corner' must be single words"
    }
    if {[llength $columns] < 1} {
        error "curves: $path has no columns"
    }
    if {[llength $rows] < 1} {
        error "curves: $path has no rows"
    }
    set lines [list "# bench $bench, corner $corner" [join $columns " "]]
    foreach row $rows {
        if {[llength $row] != [llength $columns]} {
            error "curves: row of [llength $row] values for [llength $columns] columns in $path"
        }
        set fields {}
        foreach value $row column $columns {
            lappend fields [format %.9g [measure::number $value "$column in $path"]]
        }
        lappend lines [join $fields " "]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Returns a dict: bench, corner, and each named column as a list. The file's
# column line must equal columns, and it must hold at least least rows.
proc ::curves::read {path columns {least 1}} {
    if {![file readable $path]} {
        error "curves: no table at $path"
    }
    set channel [open $path r]
    set lines [split [string trimright [::read $channel] \n] \n]
    close $channel
    if {![regexp {^# bench (\S+), corner (\S+)$} [lindex $lines 0] -> bench corner]} {
        error "curves: $path does not start with its bench and corner: '[lindex $lines 0]'"
    }
    set header [regexp -all -inline {\S+} [lindex $lines 1]]
    if {$header ne $columns} {
        error "curves: $path has columns '$header', expected '$columns'"
    }
    set out [dict create bench $bench corner $corner]
    foreach column $columns {
        dict set out $column {}
    }
    set rows 0
    foreach line [lrange $lines 2 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $columns]} {
            error "curves: $path: row has [llength $fields] fields, expected [llength $columns]: '$line'"
        }
        foreach value $fields column $columns {
            dict lappend out $column [measure::number $value "$column in $path"]
        }
        incr rows
    }
    if {$rows < $least} {
        error "curves: $path holds $rows rows, needs at least $least"
    }
    return $out
}

proc ::curves::corner {} {
    if {![info exists ::env(SIGNOFF_CORNER)] || ![regexp {^\S+$} $::env(SIGNOFF_CORNER)]} {
        error "curves: SIGNOFF_CORNER is not set (run through signoff)"
    }
    return $::env(SIGNOFF_CORNER)
}
