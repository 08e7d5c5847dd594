# ---------------------------------------------------------------------------
# fixture.tcl  channel testbench: deck, codes, AC, noise, transient
# ---------------------------------------------------------------------------
# The channel sits between a 50 ohm source and a 50 ohm load behind an
# off-chip DC block. The reference resistor reaches rref through a pad model.
# Every static pin is driven from its own source through 1 kohm, so that the
# trim can move one pin with an alter.

namespace eval ::fixture {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable rref        4.42e3
    variable pad_l       1e-9
    variable pad_c       2e-12
    variable source_ohm  50
    variable pin_ohm     1e3
    variable dc_block    100e-12
    variable band_start  3.0e9
    variable band_stop   4.9e9
    variable band_points 191
    variable handle {}
    variable dir {}
    variable vdd 1.8
    variable temp 27
    variable noise_shares {}

}

source [file join $::fixture::root measure measure.tcl]
source [file join $::fixture::root trim ngspice.tcl]
source [file join $::fixture::root trim trim.tcl]
source [file join $::fixture::root trim constants.tcl]

# ===========================================================================
# Pins
# ===========================================================================

proc ::fixture::pins {} {
    set out {code0 code1 code2 code3 tap0 tap1 tap2 g0 g1 g2 g3}
    for {set k 1} {$k <= 6} {incr k} {
        for {set b 0} {$b < 5} {incr b} {
            lappend out r${k}_$b
        }
    }
    return $out
}

# Bits of value, least significant first
proc ::fixture::bits {value count} {
    set out {}
    for {set b 0} {$b < $count} {incr b} {
        lappend out [expr {($value >> $b) & 1}]
    }
    return $out
}

# ===========================================================================
# Deck
# ===========================================================================

proc ::fixture::environment {} {
    variable dir
    variable vdd
    variable temp
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_TEMP PDK_ROOT} {
        if {![info exists ::env($name)] || $::env($name) eq {}} {
            error "fixture: $name is not set (run through signoff)"
        }
    }
    set dir $::env(SIGNOFF_DIR)
    set vdd [measure::number $::env(SIGNOFF_VDD) "SIGNOFF_VDD"]
    set temp [measure::number $::env(SIGNOFF_TEMP) "SIGNOFF_TEMP"]
}

# Every kit cell that the decode netlist instances must be defined in the
# cells that signoff supplies (the bench's cell list).
proc ::fixture::kit_cells_defined {decode netlist} {
    set channel [open $decode r]
    set used [lsort -unique [regexp -all -inline {sky130_fd_sc_hd__\w+} [read $channel]]]
    close $channel
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    foreach cell $used {
        if {![regexp -nocase "(?n)^\\.subckt\\s+$cell\\s" $text]} {
            error "fixture: $cell of the decode netlist is not among the bench's cells"
        }
    }
}

# source: the element line of the RF source between node src and ground;
# nodesets: {node volts ...} for .nodeset lines (loop_start)
proc ::fixture::write_deck {path source {nodesets {}}} {
    variable root
    variable rref
    variable pad_l
    variable pad_c
    variable source_ohm
    variable pin_ohm
    variable dc_block
    variable vdd
    set decode [file join $root build logic delay_decode.sp]
    foreach file [list $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $decode [file join $root circuit channel.sp]] {
        if {![file readable $file]} {
            error "fixture: missing $file"
        }
    }
    kit_cells_defined $decode $::env(SIGNOFF_NETLIST)
    set lines [list "* tobttd channel testbench" \
                   ".include $::env(SIGNOFF_HEADER)" \
                   ".include $::env(SIGNOFF_NETLIST)" \
                   ".include $decode" \
                   ".include [file join $root circuit channel.sp]" \
                   "" \
                   "* supplies" \
                   "Vdd     vdd    0 dc $vdd" \
                   "Vbuf    vddbuf 0 dc $vdd" \
                   "" \
                   "* reference resistor and pad" \
                   "Rref    rext   0 $rref" \
                   "Lpad    rref   rext $pad_l" \
                   "Cpad    rref   0 $pad_c" \
                   "" \
                   "* RF source and load" \
                   $source \
                   "Rsrc    src    rfin $source_ohm" \
                   "Cblock  rfout  outp $dc_block" \
                   "Rload   outp   0 $source_ohm" \
                   "" \
                   "* static pins"]
    set nodes {}
    foreach pin [pins] {
        lappend lines [format "Vp_%-6s n_%-6s 0 dc 0" $pin $pin]
        lappend lines [format "Rp_%-6s n_%-6s p_%-6s %g" $pin $pin $pin $pin_ohm]
        lappend nodes p_$pin
    }
    lappend lines "" "Xchannel rfin rfout rref vdd vddbuf 0 [join $nodes] channel" ""
    dict for {node volts} $nodesets {
        lappend lines [format ".nodeset v(%s)=%.6g" $node $volts]
    }
    lappend lines ".end"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# ngspice reads .spiceinit from its working folder: the run folder gets the
# kit's own init lines (libs.tech/ngspice/spinit), which the plain decks'
# runs use too, so both kinds of bench parse the models alike.
# loops: 1 to start every operating point from loop_start's levels, which
# pays for its extra operating point and deck load after about four more
proc ::fixture::start {source {loops 1}} {
    variable handle
    variable dir
    environment
    set kit [file join $::env(PDK_ROOT) sky130A libs.tech ngspice spinit]
    if {![file readable $kit]} {
        error "fixture: no ngspice init at $kit"
    }
    file copy -force $kit [file join $dir .spiceinit]
    set deck [file join $dir channel_bench.sp]
    write_deck $deck $source
    if {!$loops} {
        return [open_deck $deck]
    }
    open_deck $deck
    set nodesets [loop_start]
    stop
    write_deck $deck $source $nodesets
    return [open_deck $deck]
}

proc ::fixture::open_deck {deck} {
    variable handle
    variable dir
    set here [pwd]
    cd $dir
    set status [catch {ngspice::open_deck $deck [file join $dir ngspice.log]} result]
    cd $here
    if {$status} {
        error $result
    }
    set handle $result
    return $handle
}

# The cells' dout servos and the LNA's level loop are integrators, and the
# bias core has a start-up state (core, its PMOS gate g, and the kick node,
# which rests at vdd with no current): from SPICE's junction start Newton's
# method finds none of them, and every operating point fell back to gmin
# stepping, about 300 iterations. Their levels in a first operating point at the
# nominal words are returned as a dict {node volts}, which the deck gives
# every later operating point as .nodeset: a start for Newton only, which it
# leaves to converge (about 52 iterations).
proc ::fixture::loop_start {} {
    variable handle
    apply [dict create ratio [lrepeat 6 $::trim::ratio_nominal] gain $::trim::gain_nominal]
    ngspice::command $handle "op"
    set out {}
    foreach node {sv1 sv2 sv3 sv4 sv5 sv6 level core xbias.g xbias.kick} {
        dict set out xchannel.$node [value "v(xchannel.$node)"]
    }
    ngspice::command $handle "destroy all"
    return $out
}

# Before transients: Newton from the level loop's start stops up to 0.1 mV
# short of its level, within tolerance for AC but a step that a transient then
# shows settling (0.9 ps on a pulse's arrival at ss_cold). From here every
# operating point takes gmin stepping from the same start, which lands on it
# (110 to 430 iterations in the runs looked at).
proc ::fixture::transient_start {} {
    variable handle
    ngspice::command $handle "option noopiter"
}

proc ::fixture::stop {} {
    variable handle
    if {$handle ne {}} {
        ngspice::close_deck $handle
        set handle {}
    }
}

# ===========================================================================
# Codes
# ===========================================================================

proc ::fixture::set_pin {pin level} {
    variable handle
    variable vdd
    ngspice::command $handle "alter vp_$pin [expr {$level ? $vdd : 0.0}]"
}

proc ::fixture::apply {codes} {
    set words [dict get $codes ratio]
    for {set k 1} {$k <= 6} {incr k} {
        foreach level [bits [lindex $words [expr {$k - 1}]] 5] b {0 1 2 3 4} {
            set_pin r${k}_$b $level
        }
    }
    foreach level [bits [dict get $codes gain] 4] b {0 1 2 3} {
        set_pin g$b $level
    }
}

proc ::fixture::select {setting tap} {
    foreach level [bits $setting 4] b {0 1 2 3} {
        set_pin code$b $level
    }
    foreach level [bits $tap 3] b {0 1 2} {
        set_pin tap$b $level
    }
}

# ===========================================================================
# Analyses
# ===========================================================================

# Reads "name = number" for one expression printed by ngspice.
proc ::fixture::value {text} {
    variable handle
    set out [ngspice::command $handle "print $text"]
    foreach line $out {
        if {[regexp {=\s*(\S+)\s*$} $line -> number]} {
            return [measure::number $number "ngspice's $text"]
        }
    }
    error "fixture: ngspice printed no value for $text"
}

# AC sweep: returns dict freq, s21 {re im lists}, s11 {re im lists}
proc ::fixture::sweep {points start stop} {
    variable handle
    variable dir
    ngspice::command $handle "destroy all"
    ngspice::command $handle "ac lin $points $start $stop"
    set path [file join $dir sweep.txt]
    file delete $path
    ngspice::command $handle "wrdata $path 2*v(outp) 2*v(rfin)-1"
    set table [measure::read_table $path 6]
    if {[llength [lindex $table 0]] != $points} {
        error "fixture: sweep wrote [llength [lindex $table 0]] points, expected $points"
    }
    return [dict create freq [lindex $table 0] \
                s21 [list [lindex $table 1] [lindex $table 2]] \
                s11 [list [lindex $table 4] [lindex $table 5]]]
}

# |S21| at the requested band frequencies, for the trim. Each of the trim's
# hundred-odd sweeps costs an operating point and its points, so it sweeps
# the one frequency asked, or the band's two ends with the midpoint between
# (ngspice's linear sweep of two points gives one).
proc ::fixture::amplitudes {setting tap frequencies} {
    set count [llength $frequencies]
    if {$count < 1 || $count > 2} {
        error "fixture: the trim asks for $count frequencies; one or two are swept"
    }
    select $setting $tap
    set points [expr {$count == 1 ? 1 : 3}]
    set data [sweep $points [lindex $frequencies 0] [lindex $frequencies end]]
    set freq [dict get $data freq]
    lassign [dict get $data s21] re im
    set out {}
    foreach f $frequencies {
        set index -1
        for {set i 0} {$i < $points} {incr i} {
            if {abs([lindex $freq $i] - $f) < 1e3} {
                set index $i
            }
        }
        if {$index < 0} {
            error "fixture: [format %g $f] Hz is not on the trim's sweep"
        }
        lappend out [expr {hypot([lindex $re $index], [lindex $im $index])}]
    }
    return $out
}

# The trim goes on past its mean-ratio bound here, so that a corner beyond
# it still shows every figure; the channel bench holds the mean to the
# bound as a row of its own, and every other failure of the trim stops.
proc ::fixture::trim {} {
    set result [trim::run ::fixture::amplitudes ::fixture::apply $::trim::constants 1]
    if {![dict get $result within_bound]} {
        note [format "trim: mean state ratio %.3f dB beyond the bound, carried on" [dict get $result mean_ratio_db]]
    }
    return $result
}

# Per-setting figures over the band, on the delay tap
proc ::fixture::setting_figures {setting} {
    variable band_points
    variable band_start
    variable band_stop
    select $setting 6
    set data [sweep $band_points $band_start $band_stop]
    set freq [dict get $data freq]
    lassign [dict get $data s21] re im
    set delay [measure::group_delay $freq $re $im]
    set level [measure::magnitude_db $re $im]
    lassign [dict get $data s11] re11 im11
    set s11 [measure::magnitude_db $re11 $im11]
    return [dict create \
                delay_4g [measure::at $freq $delay 4e9] \
                level_4g [measure::at $freq $level 4e9] \
                flatness [measure::flatness_pct [measure::in_band $freq $delay 3.1e9 4.8e9]] \
                s11_max [lindex [lsort -real [measure::in_band $freq $s11 3.1e9 4.8e9]] end] \
                delays [measure::in_band $freq $delay 3.1e9 4.8e9] \
                curve [dict create freq $freq s21_db $level delay $delay s11_db $s11]]
}

# Group delay at 4 GHz of one setting on the delay tap, in seconds: three
# points 10 MHz apart give the central difference of the band sweep
proc ::fixture::delay_4g {setting} {
    select $setting 6
    set data [sweep 3 3.99e9 4.01e9]
    lassign [dict get $data s21] re im
    return [lindex [measure::group_delay [dict get $data freq] $re $im] 1]
}

# Noise figure at 4 GHz, referred to a 290 K source; the load's own noise is
# the next stage's and is taken out of the total.
proc ::fixture::noise_figure {} {
    variable handle
    variable temp
    ngspice::command $handle "destroy all"
    ngspice::command $handle "noise v(outp) vsrc lin 1 4e9 4e9 1"
    set total [value "onoise_spectrum"]
    set source [value "onoise_rsrc"]
    set load [value "onoise_rload"]
    set added [expr {$total * $total - $load * $load}]
    variable noise_shares [contributions $total [expr {$added - $source * $source}]]
    return [measure::noise_figure_db $added [expr {$source * $source}] $temp]
}

# Block of a noise source by its instance path: tap 6's transconductor and
# cascode sit in the terminator but belong to the output stage.
proc ::fixture::noise_block {name} {
    switch -regexp -- $name {
        {xchannel\.xterm\.x(mt6|mc6)_[0-9]+\.} { return output }
        {xchannel\.x(tap[0-9]|sum)\.} { return output }
        {xchannel\.xlna\.|xchannel\.xlin\.|xchannel\.xlpeak\.} { return lna }
        {xchannel\.x(cell[0-9]|term|link[0-9]|sec[0-9][ab])\.} { return cells }
        default { return other }
    }
}

# Noise powers {name power} of every whole device in ngspice's "print all"
# after .noise; a device's partial sources (thermal, 1/f, ...) are left out.
proc ::fixture::noise_powers {lines} {
    set out {}
    foreach line $lines {
        if {[regexp {^\s*onoise[._](\S+)\s*=\s*(\S+)\s*$} $line -> name value]
                && ![regexp {[._](thermal|1overf|id|rd|rs|rg|igs|igd|igb|rbdb|rbpb|rbpd|rbps|rbsb|corl|spectrum)$} $name]
                && $name ne "spectrum"} {
            lappend out [list $name [expr {[measure::number $value "noise of $name"] ** 2}]]
        }
    }
    if {[llength $out] == 0} {
        error "fixture: .noise printed no contributions"
    }
    return $out
}

# Shares in percent of the added noise power taken by the LNA, the cells with
# their links, the output stage and the rest; the source and the load are
# not added noise.
proc ::fixture::block_shares {powers added} {
    if {![string is double -strict $added] || $added <= 0} {
        error "fixture: added noise power '$added' is not positive"
    }
    set blocks [dict create lna 0.0 cells 0.0 output 0.0 other 0.0]
    foreach pair $powers {
        lassign $pair name power
        if {$name ni {rsrc rload}} {
            set block [noise_block $name]
            dict set blocks $block [expr {[dict get $blocks $block] + $power}]
        }
    }
    set out {}
    dict for {block power} $blocks {
        dict set out $block [expr {100.0 * $power / $added}]
    }
    return $out
}

# Prints the largest output noise contributions as shares of the total, and
# returns the blocks' shares of the added noise.
proc ::fixture::contributions {total added} {
    variable handle
    set powers [noise_powers [ngspice::command $handle "print all"]]
    foreach pair [lrange [lsort -real -decreasing -index 1 $powers] 0 11] {
        note [format "noise share %6.2f %%  %s" [expr {100.0 * [lindex $pair 1] / ($total * $total)}] [lindex $pair 0]]
    }
    return [block_shares $powers $added]
}

# Mean power of vdd over a transient, in watts
proc ::fixture::supply_power {stop from} {
    variable handle
    variable vdd
    ngspice::command $handle "destroy all"
    ngspice::command $handle "tran 10p $stop"
    ngspice::command $handle "meas tran supply_avg avg i(vdd) from=$from to=$stop"
    set current [value "supply_avg"]
    return [expr {-$current * $vdd}]
}

# Runs the calling bench's main when that bench is the script tclsh was
# given; a failure stops ngspice and exits non-zero, so no figure is printed.
proc ::fixture::run_if_main {script name} {
    if {![info exists ::argv0] || [file normalize $::argv0] ne [file normalize $script]} {
        return
    }
    if {[catch main message]} {
        stop
        puts stderr "$name bench failed: $message"
        exit 1
    }
}

# Prints a figure for signoff; nothing else goes to stdout.
proc ::fixture::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc ::fixture::note {text} {
    puts stderr $text
}
