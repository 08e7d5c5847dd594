# ---------------------------------------------------------------------------
# logic_test.tcl  decode and control block benches in Icarus
# ---------------------------------------------------------------------------

source [file join $::root bench logic.tcl]

proc ::logic_case {name} {
    set channel [open [file join $::root tests cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# ---- exhaustive decode bench, RTL and the channel's mapped gates ----
proc ::decode_bench {mode} {
    set status [catch {exec sh [file join $::root tests logic run.sh] $mode 2>@1} output]
    foreach key {failures unknown_outputs} {
        if {![regexp "(?n)^$key = (\\d+)$" $output -> count]} {
            error "the $mode decode bench printed no $key:\n$output"
        }
        if {$count != 0} {
            error "$mode decode bench: $key = $count"
        }
    }
    if {$status} {
        error "the $mode decode bench failed:\n$output"
    }
}

harness::case logic_decode_rtl {
    ::decode_bench rtl
}

harness::case logic_decode_gates {
    if {![file exists [file join $::root build logic delay_decode_mapped.v]]} {
        error "no mapped netlist: run make build first"
    }
    ::decode_bench gates
}

# ---- counts read from a run ----
harness::case logic_summary_clean {
    set counts [logic::summary [logic_case logic_clean.txt]]
    harness::equal [dict get $counts failures] 0 "failures"
    harness::equal [dict get $counts unknown_outputs] 0 "unknown outputs"
}

harness::case logic_summary_counts {
    set counts [logic::summary [logic_case logic_counts.txt]]
    harness::equal [dict get $counts failures] 3 "failures"
    harness::equal [dict get $counts unknown_outputs] 2 "unknown outputs"
}

harness::case logic_summary_missing {
    harness::fails {logic::summary [logic_case logic_missing.txt]} "*unknown_outputs*" "a missing count"
}

harness::case logic_summary_garbled {
    harness::fails {logic::summary [logic_case logic_garbled.txt]} "*unreadable*" "a garbled count"
}

harness::case logic_summary_truncated {
    harness::fails {logic::summary [logic_case logic_truncated.txt]} "*stopped*" "a run cut short"
}

harness::case logic_summary_duplicate {
    harness::fails {logic::summary [logic_case logic_duplicate.txt]} "*2 lines of failures*" "two counts"
}

harness::case logic_summary_empty {
    harness::fails {logic::summary ""} "*0 lines*" "an empty run"
}

# ---- the control block bench itself, RTL and gates ----
harness::case logic_ctrl_bench {
    if {![file exists [file join $::root build logic tobttd_ctrl_gates.v]]} {
        error "no gate-level netlist: run make build first"
    }
    set output [exec tclsh [file join $::root bench logic.tcl] 2>@1]
    foreach key {failures unknown_outputs} {
        if {![regexp "(?n)^$key = (\\d+)$" $output -> count] || $count != 0} {
            error "control block bench: no clean $key:\n$output"
        }
    }
}
