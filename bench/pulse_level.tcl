# ---------------------------------------------------------------------------
# pulse_level.tcl  pulse arrival 10 dB below the input P1dB
# ---------------------------------------------------------------------------
# The burst's peak envelope power from the 50 ohm source is set 10 dB below
# the input P1dB measured on the same trimmed channel at 4 GHz.

source [file join [file dirname [info script]] pulse.tcl]
source [file join [file dirname [info script]] p1db.tcl]

namespace eval ::pulse_level {
    variable backoff_db 10.0

    # The line's ends and middle: the small-signal pulse bench runs every
    # setting at every corner, and all 13 here would add about 8 minutes to
    # the longest run of CI.
    variable settings {0 6 12}
}

proc main {} {
    fixture::start [pulse::source_line "sin(0 0 4e9 0 0 0)"]
    pulse::set_level 0
    set result [fixture::trim]
    fixture::note "trim: [dict get $result ratio] gain [dict get $result gain]"
    fixture::transient_start

    set p1db [p1db::input_dbm]
    set level [expr {$p1db - $pulse_level::backoff_db}]
    set volts [p1db::emf $level]
    pulse::set_level $volts
    fixture::note [format "P1dB %.2f dBm: burst at %.2f dBm peak envelope, %.3f mV EMF" $p1db $level [expr {$volts * 1e3}]]

    lassign [pulse::settings $pulse_level::settings] arrivals delays
    fixture::figure p1db_dbm $p1db
    fixture::figure level_dbm $level
    fixture::figure error_ps [measure::worst_gap $arrivals $delays]
    fixture::stop
}

fixture::run_if_main [info script] pulse_level
