# ---------------------------------------------------------------------------
# plot_beam.tcl  beam pattern plot from the model bench
# ---------------------------------------------------------------------------

lassign $argv table png corner
if {$png eq {} || ![file readable $table]} {
    puts stderr "plot_beam: no beam table at '$table'"
    exit 1
}
set channel [open $table r]
set rows 0
foreach line [split [read $channel] \n] {
    if {[regexp {^\s*-?[0-9]} $line]} {
        if {[llength $line] != 4} {
            puts stderr "plot_beam: row with [llength $line] fields: '$line'"
            exit 1
        }
        incr rows
    }
}
close $channel
if {$rows < 90} {
    puts stderr "plot_beam: $table holds $rows angles"
    exit 1
}
if {[auto_execok gnuplot] eq {}} {
    puts stderr "plot_beam: gnuplot is not on PATH (Debian package gnuplot-nox)"
    exit 1
}

set script [join [list \
    "set terminal pngcairo size 800,500 font 'sans,11'" \
    "set output '$png'" \
    "set title \"Array gain of four channels at settings 12, 8, 4, 0 (48 ps step)\\nVerilog-A model fitted to the extracted cells at $corner, model bench\"" \
    "set xlabel 'angle (degrees)'" \
    "set ylabel 'array gain (dB)'" \
    "set xrange \[-90:90\]" \
    "set yrange \[-30:8\]" \
    "set xtics 15" \
    "set grid" \
    "set key bottom right" \
    "plot '$table' using 1:2 with lines lw 2 title '3.1 GHz', \\" \
    "     '' using 1:3 with lines lw 2 title '4.0 GHz', \\" \
    "     '' using 1:4 with lines lw 2 title '4.8 GHz'"] \n]
if {[catch {exec gnuplot << $script} message]} {
    puts stderr "plot_beam: gnuplot failed: $message"
    exit 1
}
