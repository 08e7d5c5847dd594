# ---------------------------------------------------------------------------
# p1db.tcl  input 1 dB compression at 4 GHz, setting 12
# ---------------------------------------------------------------------------
# A 4 GHz tone from the 50 ohm source, on setting 12 and the delay tap.

source [file join [file dirname [info script]] fixture.tcl]

namespace eval ::p1db {
    variable first_dbm  -50.0
    variable lowest_dbm -75.0
    variable last_dbm    4.0
    variable stop        4e-9
    variable window      2e-9
    variable max_step    3e-12
}

proc ::p1db::emf {dbm} {
    return [expr {2.0 * sqrt(2 * 50 * 10 ** (($dbm - 30) / 10.0))}]
}

proc ::p1db::output_dbm {dbm} {
    variable stop
    variable window
    variable max_step
    ngspice::command $fixture::handle "destroy all"
    ngspice::command $fixture::handle "alter @vsrc\[sin\] = \[ 0 [emf $dbm] 4e9 0 0 0 \]"
    ngspice::command $fixture::handle "tran 1p $stop 0 $max_step"
    set path [file join $fixture::dir tone.txt]
    file delete $path
    ngspice::command $fixture::handle "wrdata $path v(outp)"
    lassign [measure::read_table $path 2] time output
    set amplitude [measure::tone_amplitude $time $output 4e9 [expr {$stop - $window}] $stop]
    set out [expr {10 * log10($amplitude * $amplitude / (2 * 50)) + 30}]
    fixture::note [format "%.1f dBm in: %.2f dBm out, gain %.2f dB" $dbm $out [expr {$out - $dbm}]]
    return $out
}

# Input P1dB in dBm of the current codes, on setting 12 and the delay tap.
# Leaves the tone off.
proc ::p1db::input_dbm {} {
    variable first_dbm
    variable lowest_dbm
    variable last_dbm
    set small [dict get [fixture::setting_figures 12] level_4g]
    fixture::note [format "AC gain at 4 GHz, setting 12: %.2f dB" $small]
    fixture::select 12 6
    set points [measure::compression_search ::p1db::output_dbm $small $first_dbm $lowest_dbm $last_dbm]
    ngspice::command $fixture::handle "alter @vsrc\[sin\] = \[ 0 0 4e9 0 0 0 \]"
    return [measure::compression_point {*}$points]
}

proc main {} {
    fixture::start "Vsrc    src    0 dc 0 ac 1 sin(0 0 4e9 0 0 0)"
    set result [fixture::trim]
    fixture::note "trim: [dict get $result ratio] gain [dict get $result gain]"
    fixture::transient_start
    fixture::figure p1db_dbm [p1db::input_dbm]
    fixture::stop
}

fixture::run_if_main [info script] p1db
