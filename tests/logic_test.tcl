# ---------------------------------------------------------------------------
# logic_test.tcl  delay_decode bench in Icarus, RTL and mapped gates
# ---------------------------------------------------------------------------

proc ::logic_bench {mode} {
    set status [catch {exec sh [file join $::root tests logic run.sh] $mode 2>@1} output]
    foreach key {failures unknown_outputs} {
        if {![regexp "(?n)^$key = (\\d+)$" $output -> count]} {
            error "the $mode bench printed no $key:\n$output"
        }
        if {$count != 0} {
            error "$mode bench: $key = $count"
        }
    }
    if {$status} {
        error "the $mode bench failed:\n$output"
    }
}

harness::case logic_decode_rtl {
    ::logic_bench rtl
}

harness::case logic_decode_gates {
    if {![file exists [file join $::root build logic delay_decode_mapped.v]]} {
        error "no mapped netlist: run make build first"
    }
    ::logic_bench gates
}
