# ---------------------------------------------------------------------------
# noise_share_test.tcl  blocks' shares of the channel's added noise
# ---------------------------------------------------------------------------

source [file join $root bench fixture.tcl]

# Output noise densities as ngspice prints them after .noise, in V/sqrt(Hz),
# with the drawn leaves' finger groups (XMt6_1, XMt6_2, ...). Powers: cell
# 6's M1 4, terminator's M2 1, tap 6 (in the terminator) 8 and 1, summing
# load 1, LNA input 4, bias 1 (all x 1e-18); source 16 and load 25.
set ::noise_lines {
    {onoise_m.xchannel.xcell6.xm1_1.msky130_fd_pr__nfet_01v8 = 2.000000e-09}
    {onoise_m.xchannel.xcell6.xm1_1.msky130_fd_pr__nfet_01v8_id = 1.900000e-09}
    {onoise_m.xchannel.xterm.xm2_1.msky130_fd_pr__nfet_01v8 = 1.000000e-09}
    {onoise_m.xchannel.xterm.xmt6_1.msky130_fd_pr__nfet_01v8 = 2.8284271247462e-09}
    {onoise_m.xchannel.xterm.xmt6_2.msky130_fd_pr__nfet_01v8 = 1.000000e-09}
    {onoise_r.xchannel.xsum.xrsum.x0.rbody = 1.000000e-09}
    {onoise_m.xchannel.xlna.xmin.msky130_fd_pr__nfet_01v8 = 2.000000e-09}
    {onoise_m.xchannel.xbias.xm1.msky130_fd_pr__nfet_01v8 = 1.000000e-09}
    {onoise_rsrc = 4.000000e-09}
    {onoise_rload = 5.000000e-09}
    {onoise_spectrum = 8.000000e-09}
}

# Added power 20e-18: cells 5, output 10, LNA 4, other 1, in parts of 20.
harness::case noise_shares_by_block {
    set shares [fixture::block_shares [fixture::noise_powers $::noise_lines] 20e-18]
    harness::near [dict get $shares cells] 25.0 1e-9 "cells"
    harness::near [dict get $shares output] 50.0 1e-9 "output stage, tap 6 inside the terminator"
    harness::near [dict get $shares lna] 20.0 1e-9 "LNA"
    harness::near [dict get $shares other] 5.0 1e-9 "bias"
}

# Tap 6's transconductor sits in the terminator, whose other devices belong
# to the cells; the order in which the names come must not matter.
harness::case noise_shares_either_order {
    set reversed [lreverse $::noise_lines]
    set shares [fixture::block_shares [fixture::noise_powers $reversed] 20e-18]
    harness::near [dict get $shares output] 50.0 1e-9 "output stage"
    harness::near [dict get $shares cells] 25.0 1e-9 "cells"
}

harness::case noise_shares_garbled_fails {
    set lines [lreplace $::noise_lines 0 0 {onoise_m.xchannel.xcell6.xm1_1.msky130_fd_pr__nfet_01v8 = nan}]
    harness::fails {fixture::noise_powers $lines} "*not*" "nan density"
    harness::fails {fixture::noise_powers {{no noise here}}} "*no contributions*" "nothing printed"
    harness::fails {fixture::block_shares {} 0} "*not positive*" "zero added power"
}
