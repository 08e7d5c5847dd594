# ---------------------------------------------------------------------------
# curves_test.tcl  curve tables, band NF and the datasheet plot's inputs
# ---------------------------------------------------------------------------

source [file join $root measure curves.tcl]
source [file join $root bench channel.tcl]
source [file join $root plot curves.tcl]

set ::band_columns {setting freq_hz s21_db delay_ps s11_db}

proc case_path {name} {
    return [file join $::root tests cases $name]
}

proc scratch {} {
    set dir [file join $::root build tests]
    file mkdir $dir
    return $dir
}

# ---- tables ----

harness::case curves_round_trip {
    set path [file join [scratch] round_trip.txt]
    curves::write $path pulse ss_hot {setting arrival_ps} {{0 431.25} {1 -2.5e-3}}
    set table [curves::read $path {setting arrival_ps} 2]
    harness::equal [dict get $table bench] pulse "bench"
    harness::equal [dict get $table corner] ss_hot "corner"
    harness::near [lindex [dict get $table arrival_ps] 0] 431.25 1e-9 "first arrival"
    harness::near [lindex [dict get $table arrival_ps] 1] -2.5e-3 1e-12 "second arrival, its sign"
}

harness::case curves_read_known_table {
    set table [curves::read [case_path curves_band.txt] $::band_columns 6]
    harness::equal [dict get $table setting] {1.0 1.0 1.0 0.0 0.0 0.0} "settings in file order"
    harness::near [lindex [dict get $table delay_ps] 4] 431.0 1e-9 "setting 0 delay at 3.1 GHz"
    harness::near [lindex [dict get $table s11_db] 5] -18.0 1e-9 "setting 0 S11 at 4.8 GHz"
}

harness::case curves_write_rejects_bad_rows {
    set path [file join [scratch] bad.txt]
    harness::fails {curves::write $path channel tt {a b} {{1 2} {3}}} "*row of 1 values*" "short row"
    harness::fails {curves::write $path channel tt {a b} {{1 nan}}} "*not*" "nan value"
    harness::fails {curves::write $path channel tt {a b} {}} "*no rows*" "no rows"
    harness::fails {curves::write $path "two words" tt {a} {{1}}} "*single words*" "bench name"
}

harness::case curves_read_fails_on_bad_tables {
    harness::fails {curves::read [case_path curves_garbled.txt] $::band_columns} "*not*" "nan field"
    harness::fails {curves::read [case_path curves_short_row.txt] $::band_columns} "*4 fields*" "short row"
    harness::fails {curves::read [case_path curves_no_title.txt] $::band_columns} "*bench and corner*" "no title"
    harness::fails {curves::read [case_path curves_swapped_columns.txt] $::band_columns} "*columns*" "swapped columns"
    harness::fails {curves::read [case_path curves_header_only.txt] $::band_columns} "*0 rows*" "no rows"
    harness::fails {curves::read [case_path curves_missing.txt] $::band_columns} "*no table*" "missing file"
    harness::fails {curves::read [case_path curves_band.txt] $::band_columns 7} "*6 rows*" "too few rows"
}

# ---- noise figure over the band ----

# Densities in nV/sqrt(Hz): source 1, load 2, total sqrt(6), so the added
# power equals the source's. At 290 K that is F = 2 (3.0103 dB); at 27 C the
# source's part is scaled down by 290 / 300.15, F = 1 + 300.15 / 290.
harness::case noise_figures_known_answer {
    set total [expr {sqrt(6.0) * 1e-9}]
    set figures [channel::noise_figures [list $total $total] {1e-9 1e-9} {2e-9 2e-9} 16.85]
    harness::near [lindex $figures 0] 3.0103 1e-3 "290 K source"
    set warm [lindex [channel::noise_figures [list $total] {1e-9} {2e-9} 27] 0]
    harness::near $warm [expr {10 * log10(1 + 300.15 / 290)}] 1e-6 "27 C run"
}

# Load and source swapped: the load's density would then count as signal.
harness::case noise_figures_source_and_load_in_order {
    set total [expr {sqrt(6.0) * 1e-9}]
    set right [lindex [channel::noise_figures [list $total] {1e-9} {2e-9} 16.85] 0]
    set swapped [lindex [channel::noise_figures [list $total] {2e-9} {1e-9} 16.85] 0]
    harness::near $right 3.0103 1e-3 "source then load"
    harness::near $swapped [expr {10 * log10(1 + 1.0 / 4.0)}] 1e-6 "load then source"
}

harness::case noise_figures_garbled_fails {
    set total [expr {sqrt(6.0) * 1e-9}]
    harness::fails {channel::noise_figures [list $total nan] {1e-9 1e-9} {2e-9 2e-9} 27} "*not*" "nan density"
    harness::fails {channel::noise_figures {1e-9 1e-9} {1e-9} {1e-9 1e-9} 27} "*points*" "short column"
    harness::fails {channel::noise_figures {1e-9} {2e-9} {0} 27} "*below the source*" "total under the source"
}

# ---- plot inputs ----

# Settings arrive as 1 then 0; each keeps its own rows inside 3.1 to 4.8 GHz.
harness::case plot_band_by_setting {
    set table [curves::read [case_path curves_band.txt] $::band_columns]
    set band [plot::band_by_setting $table 2]
    harness::equal [dict keys $band] {0 1} "settings in order"
    harness::equal [llength [dict get $band 0]] 2 "setting 0 rows in the band"
    harness::near [lindex [dict get $band 0] 0 1] 6.5 1e-9 "setting 0 S21 at 3.1 GHz"
    harness::near [lindex [dict get $band 1] 1 1] 6.25 1e-9 "setting 1 S21 at 4.8 GHz"
    harness::near [lindex [dict get $band 1] 1 0] 4.8 1e-9 "frequency in GHz"
    harness::near [lindex [dict get $band 0] 1 2] 436.0 1e-9 "setting 0 delay at 4.8 GHz"
}

harness::case plot_band_fails_on_gaps {
    set table [curves::read [case_path curves_band.txt] $::band_columns]
    harness::fails {plot::band_by_setting $table 3} "*no setting 2*" "missing setting"
    harness::fails {plot::band_by_setting $table 1} "*not one of*" "setting beyond the count"
    set short [dict replace $table freq_hz {3.0e9 3.1e9 4.5e9 3.0e9 3.1e9 4.8e9}]
    harness::fails {plot::band_by_setting $short 2} "*not the band*" "setting 1 stops at 4.5 GHz"
    set unsorted [dict replace $table freq_hz {3.0e9 4.8e9 3.1e9 3.0e9 3.1e9 4.8e9}]
    harness::fails {plot::band_by_setting $unsorted 2} "*does not increase*" "unsorted sweep"
    set fractional [dict replace $table setting {1 1 1 0.5 0.5 0.5}]
    harness::fails {plot::band_by_setting $fractional 2} "*not one of*" "fractional setting"
}

# Line through 430 and 574 ps: 12 ps a setting. Odd arrivals sit 1 ps above
# it; the AC delays 1 ps above at even settings and 0.5 or 0 ps at odd ones.
harness::case plot_arrival_rows_known_line {
    set rows [plot::arrival_rows [curves::read [case_path curves_arrival.txt] {setting arrival_ps ac_delay_ps} 13]]
    harness::near [lindex $rows 1 3] 442.0 1e-9 "line at setting 1"
    harness::near [lindex $rows 1 4] 1.0 1e-9 "arrival above the line"
    harness::near [lindex $rows 1 5] 0.5 1e-9 "AC delay above the line"
    harness::near [lindex $rows 2 4] 0.0 1e-9 "setting 2 on the line"
    harness::near [lindex $rows 12 5] 1.0 1e-9 "AC delay at setting 12"
    harness::near [lindex $rows 12 4] 0.0 1e-9 "line passes through setting 12"
}

harness::case plot_arrival_rows_fail_on_order {
    set table [curves::read [case_path curves_arrival.txt] {setting arrival_ps ac_delay_ps} 13]
    set swapped [dict replace $table setting {1 0 2 3 4 5 6 7 8 9 10 11 12}]
    harness::fails {plot::arrival_rows $swapped} "*row 0 holds setting 1*" "settings out of order"
    set short [dict replace $table setting {0 1 2} arrival_ps {1 2 3} ac_delay_ps {1 2 3}]
    harness::fails {plot::arrival_rows $short} "*3 settings*" "three settings"
}

harness::case plot_noise_rows {
    set rows [plot::noise_rows [curves::read [case_path curves_noise.txt] {freq_hz nf_db}]]
    harness::equal [llength $rows] 3 "rows in the band"
    harness::near [lindex $rows 1 0] 3.95 1e-9 "frequency in GHz"
    harness::near [lindex $rows 2 1] 18.0 1e-9 "NF at 4.8 GHz"
    set narrow [dict create bench channel corner tt freq_hz {3.2e9 4.8e9} nf_db {1 2}]
    harness::fails {plot::noise_rows $narrow} "*not the band*" "starts at 3.2 GHz"
}

harness::case plot_png_size_fails_on_other_files {
    harness::fails {plot::png_size [case_path curves_band.txt]} "*not a PNG*" "text file"
}
