# ---------------------------------------------------------------------------
# pulse.tcl  Gaussian pulse at 4 GHz through all 13 settings
# ---------------------------------------------------------------------------
# The pulse's arrival is the shift of its energy centroid from the source to
# the load, both records seen through the same zero-phase 3.1 to 4.8 GHz
# filter. It is compared with each setting's AC group delay at 4 GHz and
# with the line through settings 0 and 12.

source [file join [file dirname [info script]] fixture.tcl]
source [file join [file dirname [info script]] .. measure curves.tcl]

# The burst stays small here, as the reference line of the function rows.
# Rectification in the first stages puts a baseband tail on the output that
# grows with the square of the amplitude. The filter keeps it out of the
# arrival, and the whole-record centroid is noted beside it to show its size.
namespace eval ::pulse {
    variable amplitude 0.2e-3
    variable carrier   4e9
    variable sigma     0.3e-9
    variable centre    1.2e-9
    variable stop      3.6e-9
    variable max_step  3e-12
}

# Source: the bench's generator, a Gaussian burst written as a smooth
# function of time (a piecewise-linear wave would set a breakpoint at every
# point and cut the time step there), in series with the AC source. Its
# amplitude is the DC level of node level, so that a bench can alter it.
# tone: an optional transient function for Vsrc
proc ::pulse::source_line {{tone {}}} {
    variable amplitude
    variable carrier
    variable sigma
    variable centre
    set u "(time-[format %g $centre])"
    return [join [list \
        "Vsrc    src    burst dc 0 ac 1 $tone" \
        "Bburst  burst  0 v = v(level)*exp(-$u*$u/[format %g [expr {2 * $sigma * $sigma}]])*sin([format %.10g [expr {2 * 3.14159265358979 * $carrier}]]*$u)" \
        "Vlevel  level  0 dc [format %g $amplitude]"] \n]
}

# Peak of the burst's EMF, in volts
proc ::pulse::set_level {volts} {
    ngspice::command $fixture::handle "alter vlevel [format %g $volts]"
}

# Returns {arrival centroid}: the band arrival and, for the notes, the shift
# of the whole record's energy centroid, both in seconds.
proc ::pulse::delay {setting} {
    variable stop
    variable max_step
    fixture::select $setting 6
    ngspice::command $fixture::handle "destroy all"
    ngspice::command $fixture::handle "tran 1p $stop 0 $max_step"
    set path [file join $fixture::dir pulse.txt]
    file delete $path
    ngspice::command $fixture::handle "wrdata $path v(src) v(outp)"
    lassign [measure::read_table $path 4] time input - output
    return [list [measure::band_arrival $time $input $output] \
                [measure::pulse_delay $time $input $output]]
}

# Pulse arrival and AC group delay at 4 GHz of each setting, in ps.
# Returns {arrivals ac_delays}.
proc ::pulse::settings {settings} {
    set arrivals {}
    set delays {}
    foreach setting $settings {
        set ac [expr {[fixture::delay_4g $setting] * 1e12}]
        lassign [pulse::delay $setting] arrival centroid
        lappend arrivals [expr {$arrival * 1e12}]
        lappend delays $ac
        fixture::note [format "setting %2d: pulse %.2f ps, AC %.2f ps, whole-record centroid %.2f ps" \
                           $setting [lindex $arrivals end] $ac [expr {$centroid * 1e12}]]
    }
    return [list $arrivals $delays]
}

proc main {} {
    fixture::start [pulse::source_line]
    set result [fixture::trim]
    fixture::note "trim: [dict get $result ratio] gain [dict get $result gain]"
    fixture::transient_start

    lassign [pulse::settings {0 1 2 3 4 5 6 7 8 9 10 11 12}] arrivals delays
    set rows {}
    foreach setting {0 1 2 3 4 5 6 7 8 9 10 11 12} arrival $arrivals delay $delays {
        lappend rows [list $setting $arrival $delay]
    }
    curves::write [file join $fixture::dir curve_arrival.txt] pulse [curves::corner] \
        {setting arrival_ps ac_delay_ps} $rows

    lassign [measure::line_fit $arrivals] inl span
    fixture::figure inl_ps $inl
    fixture::figure full_scale_ps $span
    fixture::figure error_ps [measure::worst_gap $arrivals $delays]
    fixture::stop
}

fixture::run_if_main [info script] pulse
