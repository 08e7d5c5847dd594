# ---------------------------------------------------------------------------
# pulse.tcl  Gaussian pulse at 4 GHz through all 13 settings
# ---------------------------------------------------------------------------
# The pulse's delay is the shift of its energy centroid from the source to
# the load; it is compared with each setting's AC group delay at 4 GHz and
# with the line through settings 0 and 12.

source [file join [file dirname [info script]] fixture.tcl]

# The burst is small: rectification in the first stages puts a baseband tail
# at the output that grows with the square of the amplitude and pulls the
# centroid (29 ps at 2 mV, 3.5 ps at 0.5 mV on setting 0 at tt).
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
# point and cut the time step there), in series with the AC source.
proc ::pulse::source_line {} {
    variable amplitude
    variable carrier
    variable sigma
    variable centre
    set u "(time-[format %g $centre])"
    return [join [list \
        "Vsrc    src    burst dc 0 ac 1" \
        "Bburst  burst  0 v = [format %g $amplitude]*exp(-$u*$u/[format %g [expr {2 * $sigma * $sigma}]])*sin([format %.10g [expr {2 * 3.14159265358979 * $carrier}]]*$u)"] \n]
}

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
    return [measure::pulse_delay $time $input $output]
}

proc main {} {
    fixture::start [pulse::source_line]
    set result [fixture::trim]
    fixture::note "trim: [dict get $result ratio] gain [dict get $result gain]"

    set pulses {}
    set worst 0.0
    for {set setting 0} {$setting <= 12} {incr setting} {
        set ac [expr {[dict get [fixture::setting_figures $setting] delay_4g] * 1e12}]
        set arrival [expr {[pulse::delay $setting] * 1e12}]
        lappend pulses $arrival
        set error [expr {abs($arrival - $ac)}]
        if {$error > $worst} {
            set worst $error
        }
        fixture::note [format "setting %2d: pulse %.2f ps, AC %.2f ps" $setting $arrival $ac]
    }
    lassign [measure::line_fit $pulses] inl span
    fixture::figure inl_ps $inl
    fixture::figure full_scale_ps $span
    fixture::figure error_ps $worst
    fixture::stop
}

fixture::run_if_main [info script] pulse
