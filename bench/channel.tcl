# ---------------------------------------------------------------------------
# channel.tcl  trimmed channel: delay line, flatness, S21, S11, NF, power
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] fixture.tcl]
source [file join [file dirname [info script]] .. measure curves.tcl]

namespace eval ::channel {
    variable noise_points 18
}

# Noise figure at every point of a linear sweep, from the densities of one
# .noise run in V/sqrt(Hz), as fixture::noise_figure takes it at 4 GHz.
proc ::channel::noise_figures {total source load temp} {
    if {[llength $total] != [llength $source] || [llength $total] != [llength $load]} {
        error "channel: noise columns of [llength $total], [llength $source] and [llength $load] points"
    }
    set out {}
    foreach t $total s $source l $load {
        set t [measure::number $t "total output noise"]
        set s [measure::number $s "source output noise"]
        set l [measure::number $l "load output noise"]
        lappend out [measure::noise_figure_db [expr {$t * $t - $l * $l}] [expr {$s * $s}] $temp]
    }
    return $out
}

# Noise figure over the band at the selected setting. After a destroy all,
# ngspice keeps the densities in plot noise1 and makes the integrated noise
# the current plot. Returns {frequencies figures}.
proc ::channel::noise_curve {points start stop} {
    set handle $fixture::handle
    ngspice::command $handle "destroy all"
    ngspice::command $handle "noise v(outp) vsrc lin $points $start $stop 1"
    ngspice::command $handle "setplot noise1"
    set path [file join $fixture::dir noise_sweep.txt]
    file delete $path
    ngspice::command $handle "wrdata $path onoise_spectrum onoise_rsrc onoise_rload"
    lassign [measure::read_table $path 6] freq total - source - load
    if {[llength $freq] != $points} {
        error "channel: noise sweep wrote [llength $freq] points, expected $points"
    }
    return [list $freq [noise_figures $total $source $load $fixture::temp]]
}

proc main {} {
    fixture::start "Vsrc    src    0 dc 0 ac 1"

    # ---- trim ----
    set result [fixture::trim]
    fixture::figure trim_mean_ratio_db [dict get $result mean_ratio_db]
    fixture::note "trim: [dict get $result ratio] gain [dict get $result gain]"
    fixture::note "trim tilts (dB): [dict get $result tilt_db]"
    set k 1
    foreach code [dict get $result ratio] {
        fixture::figure trim_ratio_c$k $code
        incr k
    }
    fixture::figure trim_gain_code [dict get $result gain]

    # ---- settings ----
    set delays {}
    set levels {}
    set flatness {}
    set s11 {}
    set band {}
    for {set setting 0} {$setting <= 12} {incr setting} {
        set figures [fixture::setting_figures $setting]
        set curve [dict get $figures curve]
        foreach f [dict get $curve freq] level [dict get $curve s21_db] delay [dict get $curve delay] \
            reflection [dict get $curve s11_db] {
            lappend band [list $setting $f $level [expr {$delay * 1e12}] $reflection]
        }
        lappend delays [expr {[dict get $figures delay_4g] * 1e12}]
        lappend levels [dict get $figures level_4g]
        lappend flatness [dict get $figures flatness]
        lappend s11 [dict get $figures s11_max]
        fixture::note [format "setting %2d: %.2f ps, %.2f dB, flat %.1f %%, S11 %.1f dB" $setting \
                           [lindex $delays end] [lindex $levels end] [lindex $flatness end] [lindex $s11 end]]
    }
    curves::write [file join $fixture::dir curve_band.txt] channel [curves::corner] \
        {setting freq_hz s21_db delay_ps s11_db} $band

    lassign [measure::line_fit $delays] inl span
    fixture::figure inl_ps $inl
    fixture::figure full_scale_ps $span
    fixture::figure gd_var_pct [lindex [lsort -real $flatness] end]
    fixture::figure s21_spread_db [measure::spread $levels]
    fixture::figure s11_max_db [lindex [lsort -real $s11] end]
    fixture::figure delay_setting0_ps [lindex $delays 0]
    fixture::figure s21_setting12_db [lindex $levels 12]

    # ---- noise, setting 12 ----
    fixture::select 12 6
    fixture::figure nf_db [fixture::noise_figure]
    foreach block {lna cells output} {
        fixture::figure noise_share_${block}_pct [dict get $fixture::noise_shares $block]
    }
    fixture::note [format "noise share of other blocks (bias, logic) %.2f %%" [dict get $fixture::noise_shares other]]

    # ---- power, setting 12: the channel is static, 2 ns suffice ----
    fixture::figure power_mw [expr {1e3 * [fixture::supply_power 2n 0.5n]}]

    # ---- noise curve, setting 12, for the datasheet ----
    lassign [channel::noise_curve $channel::noise_points 3.1e9 4.8e9] freq figures
    set rows {}
    foreach f $freq nf $figures {
        lappend rows [list $f $nf]
    }
    curves::write [file join $fixture::dir curve_noise.txt] channel [curves::corner] {freq_hz nf_db} $rows

    fixture::stop
}

fixture::run_if_main [info script] channel
