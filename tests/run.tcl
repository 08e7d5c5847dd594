# ---------------------------------------------------------------------------
# run.tcl  runs every test suite of the project
# ---------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root tests harness.tcl]
harness::load_known [file join $root tests known_misses.txt]
source [file join $root measure measure.tcl]

foreach suite [lsort [glob -nocomplain [file join $root tests *_test.tcl]]] {
    puts "== [file tail $suite]"
    source $suite
}

exit [harness::summary tests]
