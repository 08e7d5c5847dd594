# ---------------------------------------------------------------------------
# p1db.tcl  input 1 dB compression at 4 GHz, setting 12
# ---------------------------------------------------------------------------
# A 4 GHz tone from the 50 ohm source, stepped 2 dB a run from -40 dBm of
# available power until the gain has fallen by more than 1 dB.

source [file join [file dirname [info script]] fixture.tcl]

namespace eval ::p1db {
    variable first_dbm -40.0
    variable step_db   2.0
    variable last_dbm  4.0
    variable stop      4e-9
    variable window    2e-9
}

proc ::p1db::emf {dbm} {
    return [expr {2.0 * sqrt(2 * 50 * 10 ** (($dbm - 30) / 10.0))}]
}

proc ::p1db::output_dbm {dbm} {
    variable stop
    variable window
    ngspice::command $fixture::handle "destroy all"
    ngspice::command $fixture::handle "alter @vsrc\[sin\] = \[ 0 [emf $dbm] 4e9 0 0 0 \]"
    ngspice::command $fixture::handle "tran 1p $stop 0 2p"
    set path [file join $fixture::dir tone.txt]
    file delete $path
    ngspice::command $fixture::handle "wrdata $path v(outp)"
    lassign [measure::read_table $path 2] time output
    set amplitude [measure::tone_amplitude $time $output 4e9 [expr {$stop - $window}] $stop]
    return [expr {10 * log10($amplitude * $amplitude / (2 * 50)) + 30}]
}

proc main {} {
    fixture::start "Vsrc    src    0 dc 0 ac 1 sin(0 1e-3 4e9 0 0 0)"
    set result [fixture::trim]
    fixture::select 12 6
    set inputs {}
    set outputs {}
    for {set dbm $p1db::first_dbm} {$dbm <= $p1db::last_dbm} {set dbm [expr {$dbm + $p1db::step_db}]} {
        lappend inputs $dbm
        lappend outputs [p1db::output_dbm $dbm]
        fixture::note [format "%.1f dBm in: %.2f dBm out" $dbm [lindex $outputs end]]
        set small [expr {[lindex $outputs 0] - [lindex $inputs 0]}]
        if {[llength $inputs] >= 3 && $small - ([lindex $outputs end] - $dbm) > 1.5} {
            break
        }
    }
    fixture::figure p1db_dbm [measure::compression_point $inputs $outputs]
    fixture::stop
}

fixture::run_if_main [info script] p1db
