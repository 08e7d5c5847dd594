# ---------------------------------------------------------------------------
# logic.tcl  control block bench in Icarus, RTL and gates
# ---------------------------------------------------------------------------

namespace eval ::logic {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# Counts from one run's output. Each count must appear exactly once, as a
# whole number, and the bench must have reached its last line.
proc ::logic::summary {text} {
    set out [dict create]
    foreach key {failures unknown_outputs} {
        set lines [regexp -all -inline -line "^$key = .*$" $text]
        if {[llength $lines] != 1} {
            error "logic: [llength $lines] lines of $key, expected one"
        }
        if {![regexp "^$key = (\\d+)\\s*$" [lindex $lines 0] -> count]} {
            error "logic: unreadable line '[lindex $lines 0]'"
        }
        dict set out $key [scan $count %d]
    }
    if {![regexp -line {^logic bench complete$} $text]} {
        error "logic: the bench stopped before its last line"
    }
    return $out
}

# Compiles and runs the bench on one view of the block; returns its counts.
proc ::logic::run {view dir} {
    variable root
    set models [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
    set bench [list [file join $root bench logic channel_model.sv] \
                    [file join $root bench logic tobttd_ctrl_tb.sv]]
    switch -- $view {
        rtl {
            set sources [list [file join $root rtl delay_decode.sv] [file join $root rtl tobttd_ctrl.sv]]
        }
        gates {
            set sources [list [file join $models primitives.v] [file join $models sky130_fd_sc_hd.v] \
                             [file join $root build logic tobttd_ctrl_gates.v]]
        }
        default {
            error "logic: unknown view $view"
        }
    }
    foreach file [concat $sources $bench] {
        if {![file readable $file]} {
            error "logic: missing $file"
        }
    }
    set image [file join $dir tobttd_ctrl_$view.vvp]
    exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o $image {*}$sources {*}$bench 2>@1
    set text [exec vvp -N $image 2>@1]
    set path [file join $dir tobttd_ctrl_$view.log]
    set channel [open $path w]
    puts $channel $text
    close $channel
    foreach line [regexp -all -inline -line {^FAIL .*$} $text] {
        puts stderr "logic $view: $line"
    }
    return [summary $text]
}

proc ::logic::main {} {
    variable root
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne {}} {
        set dir $::env(SIGNOFF_DIR)
    } else {
        set dir [file join $root build logic]
    }
    file mkdir $dir
    set total [dict create failures 0 unknown_outputs 0]
    foreach view {rtl gates} {
        set counts [run $view $dir]
        dict for {key count} $counts {
            dict incr total $key $count
        }
        puts stderr "logic $view: [dict get $counts failures] failures, [dict get $counts unknown_outputs] unknown outputs"
    }
    dict for {key count} $total {
        puts "$key = $count"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch ::logic::main message]} {
        puts stderr "logic bench failed: $message"
        exit 1
    }
}
