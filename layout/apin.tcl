# ---------------------------------------------------------------------------
# apin.tcl  common-gate input section, node i and its MIMs
# ---------------------------------------------------------------------------

# ===========================================================================
# Section helpers
# ===========================================================================

# A cap_mim_m3_2 unit centred on its bottom plate at (x, y); with flip set
# the via column that lands the bottom plate on metal5 is on the left.
# Returns the boxes of the top plate and of that landing.
proc core::apin_mim2 {name w l x y flip} {
    set params [list w $w l $l]
    set cellname [make sky130_fd_pr__cap_mim_m3_2 $params]
    set layers [shape sky130_fd_pr__cap_mim_m3_2 $params]
    set sign [expr {$flip ? -1 : 1}]
    box values 0 0 0 0
    getcell $cellname [expr {$flip ? "h" : "0"}] child 0 0 parent [u $x] [u $y]
    identify $name

    set right [lindex [extent [dict get $layers mimcap2contact]] 2]
    set plate {}
    set landing {}
    foreach r [dict get $layers metal5] {
        lassign $r a b c d
        set placed [list [expr {$x + min($sign*$a, $sign*$c)}] [expr {$y + $b}] \
                         [expr {$x + max($sign*$a, $sign*$c)}] [expr {$y + $d}]]
        if {$a < $right + 0.5} {
            lappend plate $placed
        } else {
            lappend landing $placed
        }
    }
    return [dict create plate [extent $plate] landing [extent $landing]]
}

# Pitches of a two by two array, with capm2 1.2 um apart and the bottom
# plates close enough for one metal4 sheet to carry all four.
proc core::apin_mim2_pitch {w l} {
    set layers [shape sky130_fd_pr__cap_mim_m3_2 [list w $w l $l]]
    lassign [extent [dict get $layers metal4]] mx1 my1 mx2 my2
    lassign [extent [dict get $layers mimcap2]] cx1 cy1 cx2 cy2
    set width  [expr {$mx2 - $mx1}]
    set height [expr {$my2 - $my1}]
    set pitchx [expr {1.2 - 2.0 * $cx1}]
    set pitchy [expr {max($height, $cy2 - $cy1 + 1.2)}]
    return [list $width $height $pitchx $pitchy [expr {$pitchx + $width}] [expr {$pitchy + $height}]]
}

# Two by two units with their landings outside, so that the four top
# plates join in the middle on metal5. The sheet's lower left corner is at
# (x, y); returns the sheet's box and the joined top plate's box.
proc core::apin_mim2_array {name w l x y} {
    lassign [apin_mim2_pitch $w $l] width height pitchx pitchy sheetw sheeth
    set x0 [expr {$x + $width / 2.0}]
    set y0 [expr {$y + $height / 2.0}]
    set plates {}
    foreach column {0 1} {
        set landings {}
        foreach level {0 1} {
            set unit [apin_mim2 ${name}_[expr {2*$level + $column}] $w $l \
                          [expr {$x0 + $column * $pitchx}] [expr {$y0 + $level * $pitchy}] \
                          [expr {1 - $column}]]
            lappend plates [dict get $unit plate]
            lappend landings [dict get $unit landing]
        }
        lassign [lindex $landings 0] a - c d
        paint_rect metal5 $a $d $c [lindex $landings 1 1]
    }
    set sheet [list $x $y [expr {$x + $sheetw}] [expr {$y + $sheeth}]]
    lassign $sheet sx1 sy1 sx2 sy2

    # Fills go only between the units. Metal4 or metal5 painted over a
    # unit's capm2 or plate contact replaces the cap's own layers when the
    # layout is flattened, and the extracted cap then shorts.
    paint_rect metal4 [expr {$x + $width}] $sy1 [expr {$x + $pitchx}] $sy2
    paint_rect metal4 $sx1 [expr {$y + $height}] $sx2 [expr {$y + $pitchy}]
    lassign [lindex $plates 0] - - a top0
    lassign [lindex $plates 1] - bottom1 - -
    lassign [lindex $plates 2] c - - -
    set plate [extent $plates]
    paint_rect metal5 $a [lindex $plate 1] $c [lindex $plate 3]
    paint_rect metal5 [lindex $plate 0] $top0 [lindex $plate 2] $bottom1
    return [dict create sheet $sheet plate $plate]
}

# A top plate brought down from metal5 to a second-metal pin at x above
# the sheet (top edge ysheet). The metal4 island keeps 1.34 um from capm2
# (cap2m.11), so it sits 1 um above the sheet.
proc core::apin_drop {net plate x ysheet} {
    set y [expr {$ysheet + 1.8}]
    paint_rect metal5 [expr {$x - 0.8}] [lindex $plate 3] [expr {$x + 0.8}] [expr {$y + 0.8}]
    paint_rect via4   [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
    paint_rect metal4 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    via3 $net $x $y
    paint_rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    via2 $net $x $y
    pin_out $net $x $y
}

# Magic leaves a resistor cell's poly implant (rpm) out of every GDS write
# after the first in a session, and the assembly's write is such a second
# one, so each resistor is flattened into the section.
proc core::apin_flatten {name} {
    select cell $name
    flatten -doinplace
    select clear
}

# Takes the columns of one net out of a placed single-device row, so that
# route_row straps only the rest; returns their x.
proc core::apin_take {rowname net} {
    variable row
    set device [lindex $row($rowname) 0]
    set taken {}
    set columns {}
    set nets {}
    foreach x [dict get $device columns] name [dict get $device nets] {
        if {$name eq $net} {
            lappend taken $x
        } else {
            lappend columns $x
            lappend nets $name
        }
    }
    dict set device columns $columns
    dict set device nets $nets
    lset row($rowname) 0 $device
    return $taken
}

# Isolated p-wells: one deep n-well, its n-well ring (0.4 um out, 1.03 um
# in) and an n-well divider between the holes. Holes are {x1 x2} over y1
# to y2; returns the ring's outer box.
proc core::apin_isolated {holes nets y1 y2} {
    set x1 [expr {[lindex $holes 0 0] - 1.03}]
    set x2 [expr {[lindex $holes end 1] + 1.03}]
    set yd1 [expr {$y1 - 1.03}]
    set yd2 [expr {$y2 + 1.03}]
    paint_rect dnwell $x1 $yd1 $x2 $yd2
    paint_rect nwell [expr {$x1 - 0.4}] [expr {$yd1 - 0.4}] [expr {$x2 + 0.4}] [expr {$yd2 + 0.4}]
    foreach hole $holes net $nets {
        lassign $hole a b
        paint_rect pwell $a $y1 $b $y2
        isolated_well $net vdd $a $y1 $b $y2
    }
    return [list [expr {$x1 - 0.4}] [expr {$yd1 - 0.4}] [expr {$x2 + 0.4}] [expr {$yd2 + 0.4}]]
}

# ===========================================================================
# apin: common-gate input, node i, Cc and Cg
# ===========================================================================
# Cc and Cg stand left of the devices with all eight bottom plates on one
# metal4 sheet, which is node i; the sheet's tab meets M2's well strip and
# M3's drain track. The devices sit at the top so that their nets climb
# little to the assembly's tracks.

proc core::apin {{section apin} {cg 15}} {
    file delete -force $section.mag
    load $section
    set core::top $section
    set gap  0.5
    set nfet sky130_fd_pr__nfet_01v8
    set nlvt sky130_fd_pr__nfet_01v8_lvt
    set hipo sky130_fd_pr__res_high_po

    # ---- floorplan, in um ----
    set base   20.0
    set yrin   [expr {$base + 0.5}]
    set yrsub  [expr {$base + 1.6}]
    set yres   [expr {$base + 6.0}]
    set y3sub  [expr {$base + 15.6}]
    set y3     [expr {$base + 16.5}]
    set yhole  [expr {$base + 25.2}]
    set yisub  [expr {$yhole + 0.6}]
    set y2     [expr {$yisub + 0.9}]
    channel c1 {n3 x3repa x3repb x3repc x3repd vn3 xi i} [expr {$base + 9.9}] 0.68
    channel c2 {vn3 d2 vg2} [expr {$base + 22.6}] 0.68
    channel c3 {vg2 vcas2} [expr {$base + 32.6}] 0.68

    # ---- Cc and Cg, tops level ----
    set cc [apin_mim2_array xccouple 25 25 0.0 0.0]
    lassign [dict get $cc sheet] - - ccright cctop
    set cgheight [lindex [apin_mim2_pitch $cg $cg] 5]
    set cg [apin_mim2_array xcgate $cg $cg [expr {$ccright + 2.0}] [expr {$cctop - $cgheight}]]
    lassign [dict get $cg sheet] cgleft cgbottom cgright cgtop
    paint_rect metal4 $ccright $cgbottom $cgleft $cgtop
    foreach {net array top} [list lin $cc $cctop gtap $cg $cgtop] {
        set plate [dict get $array plate]
        apin_drop $net $plate [expr {([lindex $plate 0] + [lindex $plate 2]) / 2.0}] $top
    }

    # ---- isolated wells: M2 in the first hole, M2rep in the second ----
    set xtab  [expr {$cgright + 0.8}]
    set xleft [expr {$xtab + 1.2}]
    set hole1 [expr {$xleft + 1.43}]
    set m2 [list xm2 $nfet 2.5 0.15 21 vg2 [lrepeat 11 i d2]]
    set hole1end [expr {[row m2 -1 [expr {$hole1 - 0.5}] $y2 $gap [list $m2]] + 0.1}]
    set hole2 [expr {$hole1end + 1.0}]
    set m2rep [list xm2rep $nfet 2.5 0.15 1 vg2 {xi vg2} 0 near]
    set hole2end [expr {[row m2rep -1 [expr {$hole2 + 0.2}] $y2 $gap [list $m2rep]] + 0.7}]
    set holetop [expr {[lindex [row_extent m2] 3] + 1.2}]
    lassign [apin_isolated [list [list $hole1 $hole1end] [list $hole2 $hole2end]] {i xi} $yhole $holetop] \
        - - xring yring
    tap_strip p i  [expr {$hole1 + 0.5}] [expr {$hole1end - 0.5}] $yisub
    tap_strip p xi [expr {$hole2 + 0.5}] [expr {$hole2end - 0.5}] $yisub
    set yvdd [expr {$yring - 0.75}]
    tap_strip n vdd [expr {$xleft + 0.7}] [expr {$xring - 0.7}] $yvdd

    # ---- M3 with its replicas ABBA, dummies at the ends ----
    set m3row [list \
        [list xd3a    $nfet 1 0.25 1 dummy {} -1] \
        [list xm3repa $nfet 1 0.25 1 vn3 {x3repa vn3} 0 near] \
        [list xm3a    $nfet 5 0.25 4 vn3 {n3 i n3 i n3}] \
        [list xm3repb $nfet 1 0.25 1 vn3 {vn3 x3repb} 0 near] \
        [list xm3repc $nfet 1 0.25 1 vn3 {x3repc vn3} 0 near] \
        [list xm3b    $nfet 5 0.25 4 vn3 {n3 i n3 i n3}] \
        [list xm3repd $nfet 1 0.25 1 vn3 {vn3 x3repd} 0 near] \
        [list xd3b    $nfet 1 0.25 1 dummy {} 1]]
    set m3end [row m3 -1 $xleft $y3 $gap $m3row]

    # ---- M2cas beside the isolated wells ----
    set xxi   [expr {max($xring, $m3end) + 0.5}]
    set xvss1 [expr {$xxi + 1.0}]
    set xvss2 [expr {$xxi + 1.6}]
    set m2cas [list xm2cas $nlvt 2.5 0.15 12 vcas2 [concat [lrepeat 6 d2 dout] d2]]
    set casend [row m2cas -1 [expr {$xxi + 1.5}] $y2 $gap [list $m2cas]]
    set xvcas2 [expr {$casend + 0.6}]
    set xvg2   [expr {$casend + 1.2}]
    set xvn3   [expr {$casend + 1.8}]
    set xdout  [expr {$casend + 2.4}]
    set xspine [expr {$casend + 3.0}]

    # ---- R3 between its replicas' own, Rinput below ----
    set x [expr {$xleft + 0.5}]
    set pads {}
    foreach {name width l net} {
        xr3repa 0p35 2.248 x3repa
        xr3repb 0p35 2.248 x3repb
        xr3a    5p73 2.951 n3
        xr3b    5p73 2.951 n3
        xr3c    5p73 2.951 n3
        xr3repc 0p35 2.248 x3repc
        xr3repd 0p35 2.248 x3repd
    } {
        set half [expr {$width eq "5p73" ? 2.865 : 0.175}]
        set x [expr {$x + $half}]
        lassign [upright_resistor ${hipo}_$width $name $l $x $yres] low high
        lappend pads $net $high $low
        set x [expr {$x + $half + 1.5}]
    }
    lassign [resistor xrinput 8.98 [expr {$xleft - 1.8}] $yrin] rinxi rinvss
    apin_flatten xrinput

    # ---- substrate ties ----
    tap_strip p vss [expr {$xleft - 0.2}] [expr {$xspine + 0.6}] $yrsub
    tap_strip p vss [expr {$xleft - 0.2}] $xspine $y3sub
    tap_strip p vss $xvss1 $xspine $yisub
    wire vss metal1 [expr {$xspine - 0.3}] $yrsub [expr {$xspine + 0.3}] $yisub

    # I2 returns through R3 to the resistors' strip, so its first metal is
    # widened downwards.
    wire vss metal1 [expr {$xleft - 0.6}] [expr {$yrsub - 0.6}] [expr {$xspine + 1.0}] $yrsub

    # ---- rows to channels ----
    route_row m3    vss $y3sub c1 c2
    route_row m2    i   $yisub c2 c3
    route_row m2rep xi  $yisub c2 c3
    set douts [apin_take m2cas dout]
    route_row m2cas vss $yisub c2 c3 {vcas2}

    # ---- resistor ends ----
    foreach {net high low} $pads {
        lassign $high x y
        via1 $net $x $y h v
        strap $net c1 $x $y
        lassign $low x y
        wire vss metal1 [expr {$x - 0.125}] $yrsub [expr {$x + 0.125}] $y
    }
    lassign $rinvss x y
    wire vss metal1 [expr {$x - 0.125}] $y [expr {$x + 0.125}] $yrsub
    lassign $rinxi x y
    via1 xi $x $y h v
    strap xi c1 $x $y

    # ---- xi over the ring to the channel ----
    wire xi metal1 [expr {$hole2end - 0.6}] [expr {$yisub - 0.185}] [expr {$xxi + 0.2}] [expr {$yisub + 0.185}]
    via1 xi $xxi $yisub h v
    strap xi c1 $xxi $yisub

    # ---- node i: M3's drains and M2's well strip to the sheet's tab ----
    set yi [track_y c1 i]
    track_reach c1 i $xtab
    via3 i $xtab $yi
    set xsource [lindex [dict get [lindex $core::row(m2) 0] columns] 0]
    via2 i $xsource $yisub
    wire i metal3 [expr {$xtab - 0.21}] [expr {$yisub - 0.17}] [expr {$xsource + 0.19}] [expr {$yisub + 0.17}]
    via3 i $xtab $yisub
    paint_rect metal4 $cgright [expr {$yi - 0.3}] [expr {$xtab + 0.3}] [expr {$yisub + 0.3}]

    # ---- M2cas: gate from a loop at its left end, dout out of the top ----
    # Every top gate pad sits beside a dout column, so vcas2 leaves from the
    # loop and dout runs clear of d2 and of the channel below.
    set cas [lindex $core::row(m2cas) 0]
    set top [dict get $cas top]
    set xloop [expr {[dict get $cas left] - 0.35}]
    lassign [gate_bus vcas2] xfar - yfar
    set near [lsort -real -index 0 [lmap p [dict get $cas pads] {
        if {[lindex $p 1] > $top} continue
        set p
    }]]
    set ynear [lindex $near 0 1]
    wire vcas2 metal1 [expr {$xloop - 0.1}] [expr {$ynear - 0.115}] [expr {[lindex $near end 0] + 0.145}] [expr {$ynear + 0.115}]
    wire vcas2 metal1 [expr {$xloop - 0.1}] [expr {$ynear - 0.115}] [expr {$xloop + 0.1}] [expr {$yfar + 0.115}]
    wire vcas2 metal1 [expr {$xloop - 0.1}] [expr {$yfar - 0.115}] $xfar [expr {$yfar + 0.115}]
    via1 vcas2 $xloop $yfar h v
    strap vcas2 c3 $xloop $yfar
    set ydout [expr {$top + 0.9}]
    foreach x $douts {
        via1 dout $x [expr {$top - 0.18}] v v
        wire dout metal2 [expr {$x - 0.14}] [expr {$top - 0.36}] [expr {$x + 0.14}] [expr {$ydout + 0.19}]
        via2 dout $x $ydout
    }
    wire dout metal3 [expr {[lindex $douts 0] - 0.19}] [expr {$ydout - 0.17}] [expr {$xdout + 0.19}] [expr {$ydout + 0.17}]
    via2 dout $xdout $ydout

    # ---- risers and lifts at the right edge ----
    riser vn3 $xvn3
    riser vg2 $xvg2
    track_reach c3 vcas2 $xvcas2
    via2 vcas2 $xvcas2 [track_y c3 vcas2]

    # ---- pins ----
    draw_tracks
    pin_out vn3   $xvn3   [track_y c2 vn3]
    pin_out vg2   $xvg2   [track_y c3 vg2]
    pin_out dout  $xdout  $ydout
    pin_out vcas2 $xvcas2 [track_y c3 vcas2]
    foreach {x y} [list $xvss1 $yisub $xvss2 $y3sub $xspine $yisub [expr {$xspine + 0.6}] $yrsub] {
        via1 vss $x $y v v
        pin_out vss $x $y
    }
    foreach x [list [expr {$xleft + 1.0}] [expr {$xring - 1.0}]] {
        via1 vdd $x $yvdd v v
        pin_out vdd $x $yvdd
    }
    section_done $section
}

# The terminator's input: Cg of 22 um units, so that tap 6's gate takes a
# larger share of node i (k about 0.94) over tap 6's own noise.
proc core::apterm {} {
    apin apterm 22
}
