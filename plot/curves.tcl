# ---------------------------------------------------------------------------
# curves.tcl  datasheet curves from the channel and pulse runs
# ---------------------------------------------------------------------------

namespace eval ::plot {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable band_low  3.1e9
    variable band_high 4.8e9
    variable settings  13
    variable width     640
    variable height    400
    variable max_bytes 60000
    variable font      "sans,9"
    # make curves runs both benches without --schematic, so the drawn leaves
    # are simulated from their extraction
    variable netlist   "extracted cells"
}

source [file join $::plot::root measure measure.tcl]
source [file join $::plot::root measure curves.tcl]

# ===========================================================================
# Tables
# ===========================================================================

proc ::plot::setting_number {value count} {
    if {$value != round($value) || $value < 0 || $value >= $count} {
        error "plot: setting $value is not one of 0 to [expr {$count - 1}]"
    }
    return [expr {int(round($value))}]
}

proc ::plot::covers_band {freq what} {
    variable band_low
    variable band_high
    measure::increasing $freq "$what frequency"
    if {[lindex $freq 0] > $band_low || [lindex $freq end] < $band_high} {
        error "plot: $what covers [lindex $freq 0] to [lindex $freq end] Hz, not the band"
    }
}

# Band table by setting: a dict from setting to its rows inside the band,
# each {GHz S21_dB delay_ps S11_dB}. Every setting must be present and
# swept across the whole band.
proc ::plot::band_by_setting {table {count 13}} {
    variable band_low
    variable band_high
    set columns [dict create]
    foreach s [dict get $table setting] f [dict get $table freq_hz] level [dict get $table s21_db] \
        delay [dict get $table delay_ps] reflection [dict get $table s11_db] {
        set n [setting_number $s $count]
        dict lappend columns $n [list $f $level $delay $reflection]
    }
    set out [dict create]
    for {set n 0} {$n < $count} {incr n} {
        if {![dict exists $columns $n]} {
            error "plot: the band table has no setting $n"
        }
        set rows [dict get $columns $n]
        covers_band [lmap row $rows {lindex $row 0}] "setting $n"
        set kept {}
        foreach row $rows {
            lassign $row f level delay reflection
            if {$f >= $band_low - 1e3 && $f <= $band_high + 1e3} {
                lappend kept [list [expr {$f / 1e9}] $level $delay $reflection]
            }
        }
        dict set out $n $kept
    }
    return $out
}

# Arrival table with the line through the arrivals of the first and last
# setting: rows {setting arrival ac_delay line arrival-line ac_delay-line}.
proc ::plot::arrival_rows {table {count 13}} {
    set settings [dict get $table setting]
    set arrivals [dict get $table arrival_ps]
    set delays [dict get $table ac_delay_ps]
    if {[llength $settings] != $count} {
        error "plot: the arrival table has [llength $settings] settings, expected $count"
    }
    for {set n 0} {$n < $count} {incr n} {
        if {[setting_number [lindex $settings $n] $count] != $n} {
            error "plot: the arrival table's row $n holds setting [lindex $settings $n]"
        }
    }
    set first [lindex $arrivals 0]
    set step [expr {([lindex $arrivals end] - $first) / double($count - 1)}]
    set out {}
    foreach n $settings arrival $arrivals delay $delays {
        set line [expr {$first + $step * $n}]
        lappend out [list [expr {int($n)}] $arrival $delay $line [expr {$arrival - $line}] [expr {$delay - $line}]]
    }
    return $out
}

# Noise table inside the band: rows {GHz NF_dB}.
proc ::plot::noise_rows {table} {
    variable band_low
    variable band_high
    set freq [dict get $table freq_hz]
    covers_band $freq "the noise table"
    set out {}
    foreach f $freq nf [dict get $table nf_db] {
        if {$f >= $band_low - 1e3 && $f <= $band_high + 1e3} {
            lappend out [list [expr {$f / 1e9}] $nf]
        }
    }
    return $out
}

# ===========================================================================
# gnuplot
# ===========================================================================

# Inline data block; blocks separated by two blank lines are gnuplot's index.
proc ::plot::datablock {name blocks} {
    set text {}
    foreach rows $blocks {
        set lines {}
        foreach row $rows {
            lappend lines [join [lmap value $row {format %.9g $value}] " "]
        }
        lappend text [join $lines \n]
    }
    return "\$$name << EOD\n[join $text \n\n\n]\nEOD\n"
}

# Width and height from the IHDR chunk of a PNG file.
proc ::plot::png_size {path} {
    set channel [open $path rb]
    set head [::read $channel 24]
    close $channel
    if {[string length $head] < 24 || [string range $head 0 7] ne "\x89PNG\r\n\x1a\n"
            || [string range $head 12 15] ne "IHDR"} {
        error "plot: $path is not a PNG file"
    }
    binary scan [string range $head 16 23] II width height
    return [list $width $height]
}

# The libgd terminal writes indexed PNG files: thirteen curves in cairo's
# full colour took 98 kB against 60 kB. gnuplot prints nothing on a clean
# plot, so any warning (an empty data block, say) fails it.
proc ::plot::render {path script} {
    variable width
    variable height
    variable max_bytes
    variable font
    if {[auto_execok gnuplot] eq {}} {
        error "plot: gnuplot is not on PATH"
    }
    file delete $path
    set head "set terminal png size $width,$height font \"$font\" noenhanced linewidth 1.5\nset output \"$path\"\n"
    if {[catch {exec gnuplot << "$head$script\nunset output\n" 2>@1} message] || $message ne {}} {
        error "plot: gnuplot failed on $path: $message"
    }
    if {[list $width $height] ne [png_size $path]} {
        error "plot: $path is [join [png_size $path] x] pixels, not ${width}x$height"
    }
    if {[file size $path] > $max_bytes} {
        error "plot: $path holds [file size $path] bytes, more than $max_bytes"
    }
    puts "plot: $path, [file size $path] bytes"
}

proc ::plot::title {what bench corner commit} {
    variable netlist
    return "set title \"$what ($bench bench, $corner, $netlist, $commit)\"\n"
}

# ===========================================================================
# Curves
# ===========================================================================

# Settings' curves over the band, one colour each from setting 0 (dark) to 12
proc ::plot::settings_plot {path band column label what run} {
    set blocks [dict values $band]
    set count [llength $blocks]
    append script [datablock band $blocks] [title $what {*}$run] \
        "set xlabel \"Frequency (GHz)\"\n" \
        "set ylabel \"$label\"\n" \
        "set xrange \[3.1:4.8\]\n" \
        "set grid\n" \
        "set palette defined (0 '#1b2a80', 0.5 '#1f9e89', 1 '#e7a21b')\n" \
        "unset colorbox\n" \
        "set key outside right top vertical Left reverse title \"setting\" samplen 2 spacing 0.9\n" \
        "plot for \[n=0:[expr {$count - 1}]\] \$band index n using 1:$column with lines lw 1.5 " \
        "lc palette frac n/[expr {$count - 1}].0 title sprintf(\"%d\", n)\n"
    render $path $script
}

proc ::plot::s11_plot {path band run} {
    set last [expr {[dict size $band] - 1}]
    append script [datablock band [list [dict get $band 0] [dict get $band $last]]] \
        [title "S11" {*}$run] \
        "set xlabel \"Frequency (GHz)\"\n" \
        "set ylabel \"S11 (dB)\"\n" \
        "set xrange \[3.1:4.8\]\n" \
        "set yrange \[*:0\]\n" \
        "set grid\n" \
        "set key inside right top Left reverse\n" \
        "plot \$band index 0 using 1:4 with lines lw 1.5 lc rgb '#1b2a80' title \"setting 0\", " \
        "\$band index 1 using 1:4 every 8 with points pt 6 ps 1.2 lc rgb '#e7a21b' title \"setting $last\", " \
        "-10 with lines lw 1 lc rgb '#c00000' title \"specification limit\"\n"
    render $path $script
}

proc ::plot::noise_plot {path rows run} {
    append script [datablock noise [list $rows]] [title "Noise figure, setting 12" {*}$run] \
        "set xlabel \"Frequency (GHz)\"\n" \
        "set ylabel \"Noise figure (dB), 290 K source\"\n" \
        "set xrange \[3.1:4.8\]\n" \
        "set grid\n" \
        "set key inside right top Left reverse\n" \
        "plot \$noise using 1:2 with linespoints lw 1.5 pt 7 ps 0.6 lc rgb '#1b2a80' title \"setting 12, .noise\"\n"
    render $path $script
}

# Arrival and AC delay against setting above, their distance from the
# arrivals' line below; the key sits in the upper panel only.
proc ::plot::arrival_plot {path rows run} {
    append script [datablock arrival [list $rows]] \
        "set multiplot\n" \
        "set lmargin at screen 0.12\nset rmargin at screen 0.97\n" \
        "set tmargin at screen 0.90\nset bmargin at screen 0.42\n" \
        [title "Pulse arrival at 4 GHz" {*}$run] \
        "set ylabel \"Delay (ps)\"\n" \
        "set format x ''\n" \
        "set xrange \[-0.5:12.5\]\n" \
        "set xtics 0,1,12\n" \
        "set grid\n" \
        "set key inside right bottom Left reverse\n" \
        "plot \$arrival using 1:4 with lines lw 1 dt 2 lc rgb '#808080' title \"line through settings 0 and 12\", " \
        "\$arrival using 1:2 with points pt 7 ps 0.9 lc rgb '#1b2a80' title \"pulse arrival\", " \
        "\$arrival using 1:3 with points pt 6 ps 1.3 lc rgb '#e7a21b' title \"AC group delay\"\n" \
        "unset title\nunset key\n" \
        "set tmargin at screen 0.40\nset bmargin at screen 0.11\n" \
        "set format x '%g'\n" \
        "set xlabel \"Setting\"\n" \
        "set ylabel \"From line (ps)\"\n" \
        "set offsets 0, 0, graph 0.15, graph 0.15\n" \
        "plot 0 with lines lw 1 dt 2 lc rgb '#808080', " \
        "\$arrival using 1:5 with points pt 7 ps 0.9 lc rgb '#1b2a80', " \
        "\$arrival using 1:6 with points pt 6 ps 1.3 lc rgb '#e7a21b'\n" \
        "unset multiplot\n"
    render $path $script
}

# ===========================================================================
# Main
# ===========================================================================

proc ::plot::commit {root} {
    if {[catch {exec git -C $root describe --always --dirty --abbrev=7} commit]} {
        error "plot: no commit for the title: $commit"
    }
    return "commit $commit"
}

proc ::plot::main {out channel_run pulse_run} {
    variable settings
    variable root
    set commit [commit $root]
    set band [curves::read [file join $channel_run curve_band.txt] {setting freq_hz s21_db delay_ps s11_db} 2]
    set noise [curves::read [file join $channel_run curve_noise.txt] {freq_hz nf_db} 2]
    set arrival [curves::read [file join $pulse_run curve_arrival.txt] {setting arrival_ps ac_delay_ps} $settings]
    foreach {table bench} [list $band channel $noise channel $arrival pulse] {
        if {[dict get $table bench] ne $bench} {
            error "plot: a $bench table comes from bench [dict get $table bench]"
        }
    }
    set corner [dict get $band corner]
    if {[dict get $arrival corner] ne $corner || [dict get $noise corner] ne $corner} {
        error "plot: the tables come from corners $corner, [dict get $noise corner] and [dict get $arrival corner]"
    }

    set rows [band_by_setting $band $settings]
    set run [list channel $corner $commit]
    settings_plot [file join $out s21.png] $rows 2 "S21 (dB)" "S21" $run
    settings_plot [file join $out group_delay.png] $rows 3 "Group delay (ps)" "Group delay" $run
    s11_plot [file join $out s11.png] $rows $run
    noise_plot [file join $out noise_figure.png] [noise_rows $noise] $run
    arrival_plot [file join $out pulse_arrival.png] [arrival_rows $arrival $settings] [list pulse $corner $commit]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 3} {
        puts stderr "usage: tclsh plot/curves.tcl OUTDIR CHANNEL_RUN PULSE_RUN"
        exit 2
    }
    if {[catch {plot::main {*}$::argv} message]} {
        puts stderr $message
        exit 1
    }
}
