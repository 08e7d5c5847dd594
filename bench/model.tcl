# ---------------------------------------------------------------------------
# model.tcl  block runs, fitted channel model, array gain
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] fixture.tcl]
source [file join $::fixture::root model fit.tcl]
source [file join $::fixture::root model array.tcl]

namespace eval ::model {
    variable osdi [file join $::fixture::root build model tobttd_channel.osdi]

    # The block decks carry their own copies of the channel's coils and
    # wire loads, as every block deck does.
    variable l_in    10n
    variable l_peak  12n
    variable l_link  3.22n
    variable l_24    0.286n
    variable l_12    0.132n
    variable w_gate  8f
    variable w_source 5f
    variable w_sum   20f

    # Block sweeps: 50 MHz steps over the band and a little beyond
    variable fit_start  3.0e9
    variable fit_stop   4.9e9
    variable fit_points 39

    # Starts of the section fits: near an all-pass, a far one, a damped
    # pair with a slower zero, and a low pair with a real zero in the left
    # half plane (the bypassed cell)
    variable starts {{{8e9 1.2 8e9 1.2}} {{20e9 1.5 20e9 1.5}} {{6e9 0.6 12e9 0.3}}
                     {{6e9 2.0 150e9 -40}} {{10e9 1.0 15e9 1.0}}}

    variable handle {}
}

# ===========================================================================
# Block decks
# ===========================================================================

# Supplies, reference and bias block, as the fixture feeds the channel
proc ::model::preamble {title} {
    set lines [list "* tobttd model bench: $title" \
                   ".include $::env(SIGNOFF_HEADER)" \
                   ".include $::env(SIGNOFF_NETLIST)" \
                   "" \
                   "Vdd     vdd    0 dc $::fixture::vdd" \
                   "Vbuf    vddbuf 0 dc $::fixture::vdd" \
                   "Rref    rext   0 $::fixture::rref" \
                   "Lpad    rref   rext $::fixture::pad_l" \
                   "Cpad    rref   0 $::fixture::pad_c" \
                   "Xbias   rref ib_lna ib_c1 ib_c2 ib_c3 ib_c4 ib_c5 ib_c6 ib_term" \
                   "+       ib_t0 ib_t1 ib_t2 ib_t3 ib_t4 ib_t5 ib_sum core core vdd 0 bias" \
                   ""]
    return $lines
}

# A static pin driven through the fixture's pin resistance; returns its node.
proc ::model::pin {linesVar name level} {
    upvar 1 $linesVar lines
    set volts [expr {$level ? $::fixture::vdd : 0.0}]
    lappend lines [format "Vp_%-8s n_%-8s 0 dc %g" $name $name $volts]
    lappend lines [format "Rp_%-8s n_%-8s p_%-8s %g" $name $name $name $::fixture::pin_ohm]
    return p_$name
}

# Five pins of a ratio word, least significant first
proc ::model::word {linesVar prefix value} {
    upvar 1 $linesVar lines
    set nodes {}
    foreach level [fixture::bits $value 5] b {0 1 2 3 4} {
        lappend nodes [pin lines ${prefix}_$b $level]
    }
    return [join $nodes]
}

# One cell with its sections and the channel's wire loads
proc ::model::cell {linesVar name lin dout d12 d24 word ib} {
    variable l_24
    variable l_12
    variable w_gate
    variable w_source
    upvar 1 $linesVar lines
    set d12 [pin lines ${name}_d12 $d12]
    set d24 [pin lines ${name}_d24 $d24]
    set bits [word lines ${name}_r $word]
    lappend lines \
        "X$name   $lin $dout ${name}_g ${name}_s1 ${name}_s2 $d12 $d24 $bits $ib ${name}_sv ${name}_sv vdd 0 apcell" \
        "X${name}24 ${name}_s1 ${name}_s2 coil lval=$l_24" \
        "X${name}12 ${name}_s2 0 coil lval=$l_12" \
        "Cw_${name}g ${name}_g 0 $w_gate" \
        "Cw_${name}s ${name}_s1 0 $w_source"
}

proc ::model::open_deck {name lines} {
    variable handle
    set path [file join $::fixture::dir model_$name.sp]
    set channel [open $path w]
    puts $channel [join [concat $lines [list ".end"]] \n]
    close $channel
    set here [pwd]
    cd $::fixture::dir
    set status [catch {ngspice::open_deck $path [file join $::fixture::dir model_$name.log]} result]
    cd $here
    if {$status} {
        error $result
    }
    set handle $result
}

proc ::model::close_deck {} {
    variable handle
    if {$handle ne {}} {
        ngspice::close_deck $handle
        set handle {}
    }
}

proc ::model::command {text} {
    variable handle
    return [ngspice::command $handle $text]
}

# AC sweep of the block; returns {freq {re im} ...} for every expression.
proc ::model::sweep {expressions} {
    variable fit_start
    variable fit_stop
    variable fit_points
    command "destroy all"
    command "ac lin $fit_points $fit_start $fit_stop"
    set path [file join $::fixture::dir model_sweep.txt]
    file delete $path
    command "wrdata $path [join $expressions]"
    set table [measure::read_table $path [expr {3 * [llength $expressions]}]]
    if {[llength [lindex $table 0]] != $fit_points} {
        error "model: a block sweep wrote [llength [lindex $table 0]] points, expected $fit_points"
    }
    set out [list [lindex $table 0]]
    for {set e 0} {$e < [llength $expressions]} {incr e} {
        lappend out [list [lindex $table [expr {3 * $e + 1}]] [lindex $table [expr {3 * $e + 2}]]]
    }
    return $out
}

# ===========================================================================
# Complex columns
# ===========================================================================

proc ::model::divide {a b} {
    set re {}
    set im {}
    foreach ar [lindex $a 0] ai [lindex $a 1] br [lindex $b 0] bi [lindex $b 1] {
        set d [expr {$br * $br + $bi * $bi}]
        if {$d == 0} {
            error "model: division by a zero response"
        }
        lappend re [expr {($ar * $br + $ai * $bi) / $d}]
        lappend im [expr {($ai * $br - $ar * $bi) / $d}]
    }
    return [list $re $im]
}

proc ::model::multiply {a b} {
    set re {}
    set im {}
    foreach ar [lindex $a 0] ai [lindex $a 1] br [lindex $b 0] bi [lindex $b 1] {
        lappend re [expr {$ar * $br - $ai * $bi}]
        lappend im [expr {$ar * $bi + $ai * $br}]
    }
    return [list $re $im]
}

proc ::model::add {a b {sign 1.0}} {
    set re {}
    set im {}
    foreach ar [lindex $a 0] ai [lindex $a 1] br [lindex $b 0] bi [lindex $b 1] {
        lappend re [expr {$ar + $sign * $br}]
        lappend im [expr {$ai + $sign * $bi}]
    }
    return [list $re $im]
}

proc ::model::constant {freq value} {
    return [list [lrepeat [llength $freq] [expr {double($value)}]] [lrepeat [llength $freq] 0.0]]
}

# Fits gain and sections to a block's response and notes the fit's delay
# error at 4 GHz; returns {gain section ...}.
proc ::model::fit_sections {freq response starts what} {
    set result [fit::sections $freq {*}$response $starts $what]
    set fitted [fit::evaluate $freq [lindex $result 0] [lrange $result 1 end]]
    set a [measure::at $freq [measure::group_delay $freq {*}$response] 4e9]
    set b [measure::at $freq [measure::group_delay $freq {*}$fitted] 4e9]
    lassign [fit::sections_at 4e9 [lindex $result 0] [lrange $result 1 end]] x y
    fixture::note [format "%-28s at 4 GHz |T| %.4g, %.2f ps, fit minus block %+.3f ps" \
                       $what [expr {hypot($x, $y)}] [expr {$b * 1e12}] [expr {($b - $a) * 1e12}]]
    return $result
}

# Section parameters under a prefix: {fp dp fz dz} as prefix_fp ...
proc ::model::section_parameters {prefix section {suffix ""}} {
    set out [dict create]
    foreach name {fp dp fz dz} value $section {
        dict set out ${prefix}_$name$suffix $value
    }
    return $out
}

# ===========================================================================
# Block runs
# ===========================================================================

# LNA at the trimmed gain code into link 1 and cell 1 at 24 ps. The LNA's
# current is the probe's current plus what its own output node takes, which
# a current injected there with the source quiet gives.
proc ::model::lna_block {codes} {
    variable l_in
    variable l_peak
    variable l_link
    set lines [preamble "LNA into link 1"]
    set gains {}
    foreach level [fixture::bits [dict get $codes gain] 4] b {0 1 2 3} {
        lappend gains [pin lines g$b $level]
    }
    lappend lines \
        "Vsrc    src    0 dc 0 ac 1" \
        "Rsrc    src    rfin $::fixture::source_ohm" \
        "Xlin    rfin   0 coil lval=$l_in" \
        "Xlna    rfin   n0 lpk [join $gains] ib_lna level level vdd 0 lna" \
        "Xlpeak  lpk    vdd coil lval=$l_peak" \
        "Iinj    0      n0 dc 0 ac 0" \
        "Vprobe  n0     np 0" \
        "Xlink1  np     l1 coil lval=$l_link"
    set words [dict get $codes ratio]
    cell lines c1 l1 d1 0 1 [lindex $words 0] ib_c1
    lappend lines "Xlink2  d1     l2 coil lval=$l_link"
    cell lines c2 l2 d2 0 1 [lindex $words 1] ib_c2
    lappend lines \
        "Xlink3  d2     l3 coil lval=$l_link" \
        "Xterm   l3     gt sumx [pin lines sel6 0] ib_term vdd 0 term" \
        "Xtap0   c1_g   sumx [pin lines sel0 0] ib_t0 vdd 0 tap" \
        "Xtap1   c2_g   sumx [pin lines sel1 0] ib_t1 vdd 0 tap" \
        "XRsum   vdd    sumx 0 sky130_fd_pr__res_high_po_5p73 l=1.5"
    open_deck lna $lines
    set driven [sweep {i(vprobe) v(n0) v(l1)}]
    command "alter @vsrc\[acmag\]=0"
    command "alter @iinj\[acmag\]=1"
    set injected [sweep {i(vprobe) v(n0)}]
    close_deck

    lassign $driven freq probe node far
    set output [divide [add [constant $freq 1] [lindex $injected 1] -1] [lindex $injected 2]]
    # the source's EMF is 1 V and the model's matched port sees half of it
    set current [add $probe [multiply $output $node]]
    set gain [list [lmap x [lindex $current 0] {expr {2 * $x}}] [lmap x [lindex $current 1] {expr {2 * $x}}]]
    variable starts
    set single [lrange [fit_sections $freq $gain $starts "LNA, one section"] 1 end]
    set pairs [list [concat $single {{20e9 1.0 20e9 -1.0}}] \
                   {{4e9 0.5 8e9 0.5} {6e9 1.0 12e9 1.0}} \
                   {{3.5e9 0.3 5e9 -0.3} {5e9 1.5 10e9 1.5}}]
    lassign [fit_sections $freq $gain $pairs "LNA"] gm first second
    lassign [fit::shunt $freq {*}$output "LNA output node"] g c
    lassign [fit::shunt $freq {*}[divide [add $node $far -1] $probe] "link 1 coil"] r l
    return [dict merge [dict create lna_gm $gm d0_g $g d0_c $c l1_l $l l1_r $r] \
                [section_parameters lna $first 1] [section_parameters lna $second 2]]
}

# A cell at one ratio word between a bypassed cell that drives it through
# a link and a 24 ps cell with the terminator after it. Per state: the
# input node's admittance, the drain node's admittance (current injected
# at dout with the source quiet) and the transadmittance from the input
# node's voltage to the whole drain current.
proc ::model::cell_block {word} {
    variable l_link
    set nominal $::trim::ratio_nominal
    set lines [preamble "cell at ratio word $word"]
    lappend lines \
        "Vsrc    src    0 dc 0 ac 1" \
        "Rsrc    src    a_lin $::fixture::source_ohm"
    cell lines a a_lin a_dout 0 0 $nominal ib_c1
    lappend lines \
        "Xla     a_dout d_lp coil lval=$l_link" \
        "Vin     d_lp   d_lin 0"
    cell lines d d_lin d_dout 0 0 $word ib_c2
    lappend lines \
        "Iinj    0      d_dout dc 0 ac 0" \
        "Vout    d_dout d_lo 0" \
        "Xld     d_lo   b_lin coil lval=$l_link"
    cell lines b b_lin b_dout 0 1 $nominal ib_c3
    lappend lines \
        "Xlb     b_dout t_lin coil lval=$l_link" \
        "Xterm   t_lin  t_g sumx [pin lines sel6 1] ib_term vdd 0 term" \
        "Xtapa   a_g    sumx [pin lines sel0 0] ib_t0 vdd 0 tap" \
        "Xtapd   d_g    sumx [pin lines sel1 0] ib_t1 vdd 0 tap" \
        "Xtapb   b_g    sumx [pin lines sel2 0] ib_t2 vdd 0 tap" \
        "XRsum   vdd    sumx 0 sky130_fd_pr__res_high_po_5p73 l=1.5"
    open_deck cell$word $lines
    set out [dict create]
    foreach state {0 12 24} {
        command "alter vp_d_d12 dc = [expr {$state == 12 ? $::fixture::vdd : 0.0}]"
        command "alter vp_d_d24 dc = [expr {$state == 24 ? $::fixture::vdd : 0.0}]"
        command "alter @vsrc\[acmag\]=1"
        command "alter @iinj\[acmag\]=0"
        set driven [sweep {i(vin) v(d_lin) i(vout) v(d_dout) v(b_lin)}]
        command "alter @vsrc\[acmag\]=0"
        command "alter @iinj\[acmag\]=1"
        set injected [sweep {i(vout) v(d_dout)}]
        lassign $driven freq input node output drain far
        set loading [divide $input $node]
        set drain_y [divide [add [constant $freq 1] [lindex $injected 1] -1] [lindex $injected 2]]
        set transfer [divide [add $output [multiply $drain_y $drain]] $node]
        variable starts
        lassign [fit_sections $freq $transfer $starts "cell word $word, state $state"] gm section
        lassign [fit::node $freq {*}$loading "cell input node, state $state"] gn cn cb tb
        lassign [fit::shunt $freq {*}$drain_y "cell drain node, state $state"] gd cd
        dict set out ${state}_gm $gm
        foreach name {fp dp fz dz} value $section {
            dict set out ${state}_$name $value
        }
        dict set out ${state}_gn $gn
        dict set out ${state}_cn $cn
        dict set out ${state}_cb $cb
        dict set out ${state}_tb $tb
        dict set out ${state}_gd $gd
        dict set out ${state}_cd $cd
        if {$state == 24} {
            lassign [fit::shunt $freq {*}[divide [add $drain $far -1] $output] "link coil"] r l
            dict set out coil_l $l
            dict set out coil_r $r
        }
    }
    close_deck
    return $out
}

# Terminator with tap 6 selected, driven through link 7 by a bypassed cell,
# into the summing node with the off taps, the follower and the fixture's
# DC block and load.
proc ::model::term_block {} {
    variable l_link
    variable w_sum
    set lines [preamble "terminator, summing node and follower"]
    lappend lines \
        "Vsrc    src    0 dc 0 ac 1" \
        "Rsrc    src    a_lin $::fixture::source_ohm"
    cell lines a a_lin a_dout 0 0 $::trim::ratio_nominal ib_c6
    lappend lines \
        "Xl7     a_dout t_lp coil lval=$l_link" \
        "Vin     t_lp   t_lin 0" \
        "Xterm   t_lin  t_g tsum [pin lines sel6 1] ib_term vdd 0 term" \
        "Vsum    tsum   sum 0" \
        "Cw_sum  sum    0 $w_sum" \
        "Xtap0   a_g    sum [pin lines sel0 0] ib_t0 vdd 0 tap"
    for {set k 1} {$k <= 5} {incr k} {
        lappend lines \
            "Rg$k     g$k     0 83" \
            "Xtap$k   g$k     sum [pin lines sel$k 0] ib_t$k vdd 0 tap"
    }
    lappend lines \
        "Xsum    sum    rfout ib_sum vdd vddbuf 0 sumbuf" \
        "Cblock  rfout  outp $::fixture::dc_block" \
        "Rload   outp   0 $::fixture::source_ohm"
    open_deck term $lines
    lassign [sweep {i(vin) v(t_lin) i(vsum) v(sum) v(outp) v(a_dout) v(t_lp)}] \
        freq input node tap sum output drain coil_end
    close_deck

    set loading [divide $input $node]
    set transfer [divide $tap $node]
    set impedance [divide $sum $tap]
    # The model's follower is a source behind rout = 50 ohm: its gain is
    # referred to the open circuit through the fixture's DC block and load.
    set load_re {}
    set load_im {}
    foreach f $freq {
        lappend load_re $::fixture::source_ohm
        lappend load_im [expr {-1.0 / (2 * $::fit::pi * $f * $::fixture::dc_block)}]
    }
    set load [list $load_re $load_im]
    set divider [divide [add $load [constant $freq 50]] [constant $freq $::fixture::source_ohm]]
    set follower [multiply [divide $output $sum] $divider]
    variable starts
    lassign [fit::node $freq {*}$loading "terminator input node"] gn cn cb tb
    lassign [fit_sections $freq $transfer $starts "tap 6"] tap_gm tap
    lassign [fit_sections $freq $impedance $starts "summing node"] sum_r sum
    lassign [fit_sections $freq $follower $starts "follower"] buf_gain buf
    lassign [fit::shunt $freq {*}[divide [add $drain $coil_end -1] $input] "link 7 coil"] r l
    return [dict merge [dict create term_gn $gn term_cn $cn term_cb $cb term_tb $tb tap_gm $tap_gm sum_r $sum_r buf_gain $buf_gain \
                            l7_l $l l7_r $r] \
                [section_parameters tap $tap] [section_parameters sum $sum] [section_parameters buf $buf]]
}

# Every parameter of the model at the trim's codes
proc ::model::parameters {codes} {
    set params [lna_block $codes]
    set cells [dict create]
    set k 1
    foreach word [dict get $codes ratio] {
        if {![dict exists $cells $word]} {
            dict set cells $word [cell_block $word]
        }
        set block [dict get $cells $word]
        foreach state {0 12 24} {
            foreach name {gm fp dp fz dz gn cn cb tb} {
                dict set params c${k}_${state}_$name [dict get $block ${state}_$name]
            }
        }
        # the drain node as setting 12 leaves it
        dict set params d${k}_g [dict get $block 24_gd]
        dict set params d${k}_c [dict get $block 24_cd]
        if {$k < 6} {
            dict set params l[expr {$k + 1}]_l [dict get $block coil_l]
            dict set params l[expr {$k + 1}]_r [dict get $block coil_r]
        }
        incr k
    }
    return [dict merge $params [term_block]]
}

# ===========================================================================
# Model channels and the array
# ===========================================================================

# Runs four model channels at settings 12, 8, 4 and 0 and, for the array at
# angle, elements 2 to 4 again behind lossless lines. Returns
# {freq plain lined}: per setting and per lined element {re im}.
proc ::model::channels {params angle} {
    variable osdi
    if {![file readable $osdi]} {
        error "model: no compiled model at $osdi (make build)"
    }
    set lines [list "* tobttd model channels and array" ""]
    foreach setting [beam::settings] {
        set card ".model ch$setting tobttd_channel setting=$setting"
        foreach name [lsort [dict keys $params]] {
            append card "\n+ $name=[format %.9g [dict get $params $name]]"
        }
        lappend lines $card ""
    }
    set plain {}
    foreach setting [beam::settings] {
        lappend lines \
            "Vs$setting  s$setting  0 dc 0 ac 1" \
            "Rs$setting  s$setting  i$setting $::fixture::source_ohm" \
            "Nch$setting i$setting  o$setting ch$setting" \
            "Cb$setting  o$setting  p$setting $::fixture::dc_block" \
            "Rl$setting  p$setting  0 $::fixture::source_ohm"
        lappend plain "2*v(p$setting)"
    }
    set lined {}
    foreach setting [lrange [beam::settings] 1 end] tau [lrange [beam::arrivals $angle] 1 end] {
        lappend lines \
            "Vsa$setting sa$setting 0 dc 0 ac 1" \
            "Rsa$setting sa$setting ta$setting $::fixture::source_ohm" \
            "Ta$setting  ta$setting 0 ia$setting 0 z0=$::fixture::source_ohm td=[format %.9g $tau]" \
            "Na$setting  ia$setting oa$setting ch$setting" \
            "Cba$setting oa$setting pa$setting $::fixture::dc_block" \
            "Rla$setting pa$setting 0 $::fixture::source_ohm"
        lappend lined "2*v(pa$setting)"
    }
    set path [file join $::fixture::dir model_channels.txt]
    file delete $path
    lappend lines "" ".control" "pre_osdi $osdi" "set num_threads=1" \
        "ac lin $::fixture::band_points $::fixture::band_start $::fixture::band_stop" \
        "wrdata $path [join [concat $plain $lined]]" "quit" ".endc" ".end"
    set deck [file join $::fixture::dir model_channels.sp]
    set channel [open $deck w]
    puts $channel [join $lines \n]
    close $channel
    set log [file join $::fixture::dir model_channels.log]
    if {[catch {exec ngspice -b $deck >$log 2>@1} message]} {
        error "model: ngspice failed on the model channels: $message"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[regexp -nocase -line {^.*error.*$} $text line]} {
        error "model: ngspice reported '$line' on the model channels"
    }
    set count [expr {[llength $plain] + [llength $lined]}]
    set table [measure::read_table $path [expr {3 * $count}]]
    set responses {}
    for {set e 0} {$e < $count} {incr e} {
        lappend responses [list [lindex $table [expr {3 * $e + 1}]] [lindex $table [expr {3 * $e + 2}]]]
    }
    return [list [lindex $table 0] [lrange $responses 0 3] [lrange $responses 4 end]]
}

# Beam pattern from the plain channels by the equivalent phase: rows of
# angle and gain at each frequency
proc ::model::pattern {freq plain frequencies} {
    set rows {}
    for {set angle -90} {$angle <= 90} {incr angle} {
        set row [list $angle]
        set delays [beam::arrivals $angle]
        foreach f $frequencies {
            set index [lsearch -exact -real [lmap x $freq {expr {round($x / 1e6)}}] [expr {round($f / 1e6)}]]
            if {$index < 0} {
                error "model: [format %g $f] Hz is not on the model's sweep"
            }
            set responses [lmap channel $plain {list [lindex $channel 0 $index] [lindex $channel 1 $index]}]
            lappend row [beam::gain_db $f $responses $delays]
        }
        lappend rows $row
    }
    return $rows
}

proc ::model::write_rows {path header rows} {
    set channel [open $path w]
    puts $channel "# $header"
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

# ===========================================================================
# Bench
# ===========================================================================

proc main {} {
    # ---- trimmed transistor channel, setting 12 ----
    fixture::start "Vsrc    src    0 dc 0 ac 1"
    set codes [fixture::trim]
    fixture::note "trim: [dict get $codes ratio] gain [dict get $codes gain]"
    set figures [fixture::setting_figures 12]
    set transistor_ps [expr {[dict get $figures delay_4g] * 1e12}]
    set transistor_level [dict get $figures level_4g]
    fixture::stop

    # ---- block runs and fit ----
    set params [model::parameters $codes]
    set listing {}
    foreach name [lsort [dict keys $params]] {
        lappend listing [list $name [format %.6g [dict get $params $name]]]
    }
    model::write_rows [file join $::fixture::dir model_parameters.txt] "parameter value (SI units)" $listing

    # ---- model channels ----
    lassign [model::channels $params 46] freq plain lined
    lassign [lindex $plain 0] re im
    set model_ps [expr {1e12 * [measure::at $freq [measure::group_delay $freq $re $im] 4e9]}]
    set model_level [measure::at $freq [measure::magnitude_db $re $im] 4e9]
    fixture::note [format "setting 12 at 4 GHz: transistors %.2f ps %.2f dB, model %.2f ps %.2f dB" \
                       $transistor_ps $transistor_level $model_ps $model_level]
    fixture::figure error_144_ps [expr {abs($model_ps - $transistor_ps)}]
    fixture::figure model_delay_144_ps $model_ps
    fixture::figure transistor_delay_144_ps $transistor_ps
    fixture::figure model_s21_144_db $model_level

    # ---- array at 46 degrees through lossless lines ----
    set elements [concat [list [lindex $plain 0]] $lined]
    set gains [beam::sweep_db $freq $elements {0 0 0 0}]
    lassign [beam::worst_db $freq $gains 3.1e9 4.8e9] worst at
    fixture::note [format "array at 46 degrees: worst %.3f dB at %.2f GHz" $worst [expr {$at / 1e9}]]
    set phased [beam::sweep_db $freq $plain [beam::arrivals 46]]
    lassign [beam::worst_db $freq $phased 3.1e9 4.8e9] check
    fixture::note [format "array at 46 degrees by the equivalent phase: worst %.3f dB" $check]
    fixture::figure array_gain_db $worst

    # ---- beam pattern for the datasheet ----
    model::write_rows [file join $::fixture::dir beam_pattern.txt] "angle_deg gain_db_3p1 gain_db_4p0 gain_db_4p8" \
        [model::pattern $freq $plain {3.1e9 4.0e9 4.8e9}]
}

fixture::run_if_main [info script] model
