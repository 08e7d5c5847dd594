# ---------------------------------------------------------------------------
# harness.tcl  minimal test harness with listed misses
# ---------------------------------------------------------------------------
# A case that fails and is named in tests/known_misses.txt is reported as a
# listed miss and does not fail the run; every other failure does.

namespace eval ::harness {
    variable passed 0
    variable failed 0
    variable missed {}
    variable failures {}
    variable known {}
    variable current {}
}

proc ::harness::load_known {path} {
    variable known
    if {![file readable $path]} {
        error "harness: no list of known misses at $path"
    }
    set channel [open $path r]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "#"} continue
        dict set known [lindex $line 0] [lrange $line 1 end]
    }
    close $channel
}

proc ::harness::case {name body} {
    variable passed
    variable failed
    variable missed
    variable failures
    variable known
    variable current $name
    set status [catch {uplevel 1 $body} message]
    if {$status == 0 || $status == 2} {
        incr passed
        if {[dict exists $known $name]} {
            puts "LISTED MISS NOW PASSES  $name (remove it from the list)"
        }
        return
    }
    if {[dict exists $known $name]} {
        lappend missed $name
        puts "listed miss  $name: $message"
        return
    }
    incr failed
    lappend failures $name
    puts "FAIL  $name: $message"
}

# Checks used inside a case
proc ::harness::near {got want tolerance what} {
    if {![string is double -strict $got] || abs($got - $want) > $tolerance} {
        error "$what: got $got, want $want +/- $tolerance"
    }
}

proc ::harness::equal {got want what} {
    if {$got ne $want} {
        error "$what: got '$got', want '$want'"
    }
}

proc ::harness::fails {script pattern what} {
    if {![catch {uplevel 1 $script} message]} {
        error "$what: did not fail (returned '$message')"
    }
    if {![string match -nocase $pattern $message]} {
        error "$what: failed with '$message', expected '$pattern'"
    }
}

proc ::harness::summary {suite} {
    variable passed
    variable failed
    variable missed
    variable failures
    puts "listed misses: [llength $missed] (failing cases kept in tests/known_misses.txt)[expr {[llength $missed] ? ": [join $missed {, }]" : ""}]"
    if {$failed} {
        puts "failed: [join $failures {, }]"
    }
    puts "$suite: $passed passed, $failed failed"
    return [expr {$failed > 0}]
}
