# ---------------------------------------------------------------------------
# apcore.tcl  common-source half and switched degeneration section
# ---------------------------------------------------------------------------

# ===========================================================================
# Drawing helpers
# ===========================================================================

# Width of a device's diffusion and gates, as core::row measures it.
proc core::apcore_width {device w nf} {
    set layers [shape $device [list w $w l 0.15 nf $nf guard 0]]
    set gates {}
    foreach layer {nmos nmoslvt} {
        if {[dict exists $layers $layer]} {
            lappend gates {*}[dict get $layers $layer]
        }
    }
    lassign [extent [concat [dict get $layers ndiff] $gates]] x1 - x2 -
    return [expr {$x2 - $x1}]
}

# Share of each diffusion column under first metal, in percent, from the
# end the column leaves by. At 80 a switch's two sides couple a fifth less
# than at 100, and the local interconnect left bare adds an estimated 3 %
# to its Ron.
# A state switch is 132 fingers of 5 um, as the schematic's.
namespace eval core {
    variable cover 80
    variable switch_fingers 132
}

# An NMOS row from core::row with its first device's diffusion at (left,
# yedge). Every device but a dummy has its columns covered only from their
# exit ends (drain columns down, source columns up), so that the first
# metal of a device's two sides overlaps on less of their length.
proc core::apcore_row {rowname left yedge gap devices} {
    variable row
    variable cover
    row $rowname -1 [expr {$left - $gap - 0.6}] $yedge $gap $devices
    if {$cover == 100} {
        return $row($rowname)
    }
    foreach spec $devices d $row($rowname) {
        lassign $spec name device w l nf gate
        if {$gate eq "dummy"} continue

        # core::row draws the kit's full columns, so the covered variant
        # replaces the device where it was placed
        set params [list w $w l $l nf $nf guard 0 viadrn +$cover viasrc -$cover]
        set cellname [make $device $params]
        lassign [extent [dict get [shape $device $params] ndiff]] x1 y1
        select cell $name
        delete
        box values 0 0 0 0
        getcell $cellname child 0 0 parent [u [expr {[dict get $d left] - $x1}]] \
                                           [u [expr {[dict get $d bottom] - $y1}]]
        identify $name
    }
    return $row($rowname)
}

# A column's second-metal strap to yend, with two vias at the end it leaves
# from. Straps stop at the column's end because, run along whole columns,
# they coupled 117 fF between a switch's two sides.
proc core::apcore_column {net x ybottom ytop yend} {
    set up [expr {$yend > $ytop}]
    set edge [expr {$up ? $ytop : $ybottom}]
    set sign [expr {$up ? -1 : 1}]
    set ys [list [expr {$edge + $sign * 0.18}]]
    if {$ytop - $ybottom > 1.2} {
        lappend ys [expr {$edge + $sign * 0.62}]
    }
    foreach y $ys {
        via1 $net $x $y
    }
    set inner [expr {[lindex $ys end] + $sign * 0.18}]
    paint_rect metal1 [expr {$x - 0.13}] $edge [expr {$x + 0.13}] $inner
    wire $net metal2 [expr {$x - 0.14}] [expr {min($inner, $yend)}] \
                     [expr {$x + 0.14}] [expr {max($inner, $yend)}]
}

# Columns of a placed device: each net goes to its end, {net yend via2s}.
proc core::apcore_columns {d ends} {
    set ybottom [dict get $d bottom]
    set ytop [dict get $d top]
    foreach x [dict get $d columns] net [dict get $d nets] {
        if {![dict exists $ends $net]} continue
        lassign [dict get $ends $net] yend vias
        apcore_column $net $x $ybottom $ytop $yend
        foreach y $vias {
            via2 $net $x $y
        }
    }
}

# First-metal lines over a device's top and bottom gate pads, from x1 to
# x2 at least; returns the two lines' heights.
proc core::apcore_gate_lines {d net {x1 1e9} {x2 -1e9}} {
    set top {}
    set bottom {}
    foreach p [dict get $d pads] {
        if {[lindex $p 1] > [dict get $d top]} {
            lappend top $p
        } else {
            lappend bottom $p
        }
    }
    set heights {}
    foreach pads [list $top $bottom] {
        set xs [lmap p $pads {lindex $p 0}]
        set y [lindex [lindex $pads 0] 1]
        set left [expr {min($x1, [tcl::mathfunc::min {*}$xs] - 0.145)}]
        set right [expr {max($x2, [tcl::mathfunc::max {*}$xs] + 0.145)}]
        wire $net metal1 $left [expr {$y - 0.115}] $right [expr {$y + 0.115}]
        lappend heights $y
    }
    return $heights
}

# First-metal loop joining a device's two gate lines at x.
proc core::apcore_loop {net x heights} {
    lassign $heights ytop ybottom
    wire $net metal1 [expr {$x - 0.1}] [expr {$ybottom - 0.115}] [expr {$x + 0.1}] [expr {$ytop + 0.115}]
}

# A dummy tied to the strip at ystrip: columns, gate lines and a loop on
# its outer side (out -1 left, +1 right).
proc core::apcore_dummy {d out ystrip} {
    set ybottom [dict get $d bottom]
    set ytop [dict get $d top]
    foreach x [dict get $d columns] {
        apcore_column vss $x $ybottom $ytop $ystrip
        via1 vss $x $ystrip v v
    }
    set xloop [expr {$out < 0 ? [dict get $d left] - 0.35 : [dict get $d right] + 0.35}]
    lassign [apcore_gate_lines $d vss [expr {$xloop - 0.1}] [expr {$xloop + 0.1}]] ytop ybottom
    wire vss metal1 [expr {$xloop - 0.1}] [expr {min($ystrip, $ybottom - 0.115)}] \
                    [expr {$xloop + 0.1}] [expr {max($ystrip, $ytop + 0.115)}]
}

# A horizontal bus on third metal with fourth metal over it. A piece that
# joins a bus to a riser is drawn without vias: via areas that overlap
# merge into shapes whose cuts the kit's deck refuses.
proc core::apcore_bus {net x1 y1 x2 y2 {vias 1}} {
    wire $net metal3 $x1 $y1 $x2 $y2
    wire $net metal4 $x1 $y1 $x2 $y2
    if {!$vias} return
    paint_rect via3 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    book_entry $net via3 [expr {int(($x2 - $x1) / 0.6 + 1e-6) * int(($y2 - $y1) / 0.6 + 1e-6)}]
}

# A riser on second, third and fourth metal.
proc core::apcore_riser {net x1 y1 x2 y2} {
    wire $net metal2 $x1 $y1 $x2 $y2
    wire $net metal3 $x1 $y1 $x2 $y2
    wire $net metal4 $x1 $y1 $x2 $y2
    paint_rect via2 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    paint_rect via3 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    set vias [expr {int(($x2 - $x1) / 0.6 + 1e-6) * int(($y2 - $y1) / 0.6 + 1e-6)}]
    book_entry $net via2 $vias
    book_entry $net via3 $vias
}

# Column nets of an even-fingered device, outer columns on a.
proc core::apcore_nets {a b nf} {
    set nets {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend nets [expr {$i % 2 ? $b : $a}]
    }
    return $nets
}

# ===========================================================================
# Cascode stack: M1 and its replica, Mcas and its replica
# ===========================================================================
# M1 row  (diffusion 0 to 2.5): M1a, M1rep, M1b between dummies; s1 below.
# Mcas row (5.8 to 8.3): Mcas halves aligned to M1's, Mcasrep over M1rep.
# Returns its left and right edges, the s1 bus's top and bottom and its top.

proc core::apcore_stack {xcentre} {
    set n sky130_fd_pr__nfet_01v8
    set lvt sky130_fd_pr__nfet_01v8_lvt

    # ---- widths and places ----
    set wdummy [apcore_width $n 2.5 2]
    set wm1    [apcore_width $n 2.5 26]
    set wrep   [apcore_width $n 2.5 8]
    set wcas   [apcore_width $lvt 2.5 12]
    set wcrep  [apcore_width $lvt 2.5 4]
    set xrep   [expr {$xcentre - $wrep / 2.0}]
    set xm1a   [expr {$xrep - 2.0 - $wm1}]
    set xm1b   [expr {$xrep + $wrep + 2.0}]
    set xdl    [expr {$xm1a - 2.0 - $wdummy}]
    set xdr    [expr {$xm1b + $wm1 + 2.0}]
    set xcasa  [expr {$xm1a + $wm1 - $wcas}]
    set xcrep  [expr {$xcentre - $wcrep / 2.0}]
    set xcdl   [expr {$xcasa - 2.0 - $wdummy}]
    set xcdr   [expr {$xm1b + $wcas + 2.0}]

    # ---- heights ----
    set ym1     0.0
    set ycas    5.8
    set ystrip1 -1.0
    set ystrip2 10.0
    set yxrep   4.3
    set yvg1    9.2
    set s1top   -1.6
    set s1bottom -4.6

    # ---- M1 row ----
    set m1 [list \
        [list xdm1l  $n 2.5 0.15 2  dummy {}] \
        [list xm1a   $n 2.5 0.15 26 gtap  [apcore_nets s1 cd 26]] \
        [list xm1rep $n 2.5 0.15 8  vg1   [apcore_nets vss xrep 8]] \
        [list xm1b   $n 2.5 0.15 26 gtap  [apcore_nets s1 cd 26]] \
        [list xdm1r  $n 2.5 0.15 2  dummy {}]]
    lassign [apcore_row m1 $xdl $ym1 0.8 $m1] dl m1a rep m1b dr

    # ---- Mcas row ----
    set casleft [list \
        [list xdcasl $lvt 2.5 0.15 2  dummy {}] \
        [list xmcasa $lvt 2.5 0.15 12 vcas  [apcore_nets cd dout 12]]]
    set casright [list \
        [list xmcasb $lvt 2.5 0.15 12 vcas  [apcore_nets cd dout 12]] \
        [list xdcasr $lvt 2.5 0.15 2  dummy {}]]
    lassign [apcore_row casl $xcdl $ycas 0.8 $casleft] cdl casa
    set crep [lindex [apcore_row casrep $xcrep $ycas 0.8 \
        [list [list xmcasrep $lvt 2.5 0.15 4 vcas [apcore_nets xrep vg1 4]]]] 0]
    lassign [apcore_row casr $xm1b $ycas 0.8 $casright] casb cdr

    # ---- substrate strips and the stack's vss risers ----
    set xvl [expr {$xdl - 1.2}]
    set xvr [expr {$xdr + $wdummy + 1.2}]
    tap_strip p vss [expr {$xdl + 0.2}] [expr {$xdr + $wdummy - 0.2}] $ystrip1
    tap_strip p vss [expr {$xcdl + 0.2}] [expr {$xcdr + $wdummy - 0.2}] $ystrip2
    foreach x [list $xvl $xvr] {
        wire vss metal1 [expr {min($x, $xcdl)}] [expr {$ystrip2 - 0.185}] [expr {max($x, $xcdr + $wdummy)}] [expr {$ystrip2 + 0.185}]
        wire vss metal1 [expr {min($x, $xdl)}] [expr {$ystrip1 - 0.185}] [expr {max($x, $xdr + $wdummy)}] [expr {$ystrip1 + 0.185}]
        wire vss metal2 [expr {$x - 0.3}] [expr {$ystrip1 - 0.18}] [expr {$x + 0.3}] [expr {$ystrip2 + 0.18}]
        via1 vss $x $ystrip1 h h
        via1 vss $x $ystrip2 h h
        pin_out vss $x $ystrip2
    }

    # ---- dummies ----
    apcore_dummy $dl -1 $ystrip1
    apcore_dummy $dr 1 $ystrip1
    apcore_dummy $cdl -1 $ystrip2
    apcore_dummy $cdr 1 $ystrip2

    # ---- M1 columns: s1 down to the bus, cd up to its bus ----
    # M1's vias take the bus's upper half and the arms' its lower half.
    set s1vias [list [expr {$s1top - 0.35}] [expr {$s1top - 0.8}]]
    foreach d [list $m1a $m1b] {
        apcore_columns $d [list s1 [list [expr {$s1top - 0.99}] $s1vias] cd {5.1 {3.8 4.6}}]
    }
    apcore_columns $rep [list vss [list $ystrip1 {}] xrep [list $yxrep {}]]
    foreach x [dict get $rep columns] net [dict get $rep nets] {
        via1 $net $x [expr {$net eq "vss" ? $ystrip1 : $yxrep}] v [expr {$net eq "vss" ? "h" : "v"}]
    }

    # ---- Mcas columns: cd down, dout up; the replica's xrep down, vg1 up ----
    foreach d [list $casa $casb] {
        apcore_columns $d {cd {3.5 {3.8 4.6}} dout {11.9 {11.0 11.6}}}
    }
    apcore_columns $crep [list xrep [list $yxrep {}] vg1 [list $yvg1 {}]]
    set xs {}
    foreach x [dict get $crep columns] net [dict get $crep nets] {
        via1 $net $x [expr {$net eq "vg1" ? $yvg1 : $yxrep}] v v
        if {$net eq "xrep"} {
            lappend xs $x
        }
    }
    foreach x [dict get $rep columns] net [dict get $rep nets] {
        if {$net eq "xrep"} {
            lappend xs $x
        }
    }
    wire xrep metal1 [expr {[tcl::mathfunc::min {*}$xs] - 0.18}] [expr {$yxrep - 0.13}] \
                     [expr {[tcl::mathfunc::max {*}$xs] + 0.18}] [expr {$yxrep + 0.13}]

    # ---- buses ----
    set xbus1 [expr {$xm1a - 0.2}]
    set xbus2 [expr {$xm1b + $wm1 + 0.2}]
    wire cd metal3 $xbus1 3.3 $xbus2 5.3
    wire dout metal3 [expr {$xcasa - 0.2}] 10.6 [expr {$xm1b + $wcas + 0.2}] 12.1
    set mid [lindex [dict get $casb columns] 1]
    pin_out dout $mid 11.9

    # ---- gtap: M1a and M1b, a third-metal bridge below the replica ----
    set heights [apcore_gate_lines $m1a gtap [expr {$xm1a - 0.98}] [expr {$xm1a + $wm1 + 0.78}]]
    apcore_loop gtap [expr {$xm1a - 0.35}] $heights
    set heightsb [apcore_gate_lines $m1b gtap [expr {$xm1b - 0.78}] [expr {$xm1b + $wm1 + 0.45}]]
    apcore_loop gtap [expr {$xm1b + $wm1 + 0.35}] $heightsb
    set yb [lindex $heights 1]
    foreach x [list [expr {$xm1a + $wm1 + 0.6}] [expr {$xm1b - 0.6}]] {
        via1 gtap $x $yb h v
        via2 gtap $x $yb
    }
    wire gtap metal3 [expr {$xm1a + $wm1 + 0.41}] [expr {$yb - 0.17}] [expr {$xm1b - 0.41}] [expr {$yb + 0.17}]
    set xg [expr {$xm1a - 0.8}]
    via1 gtap $xg [lindex $heights 0] h v
    pin_out gtap $xg [lindex $heights 0]

    # ---- vg1: the replica's gate up the gap to Mcasrep's drains ----
    set xv [expr {$xrep + $wrep + 0.6}]
    set heights [apcore_gate_lines $rep vg1 [expr {$xrep - 0.45}] [expr {$xv + 0.18}]]
    apcore_loop vg1 [expr {$xrep - 0.35}] $heights
    via1 vg1 $xv [lindex $heights 0] h v
    wire vg1 metal2 [expr {$xv - 0.14}] [lindex $heights 0] [expr {$xv + 0.14}] $yvg1
    via1 vg1 $xv $yvg1 h v
    set vgx [dict get $crep columns]
    wire vg1 metal1 [expr {[tcl::mathfunc::min {*}$vgx] - 0.18}] [expr {$yvg1 - 0.13}] [expr {$xv + 0.18}] [expr {$yvg1 + 0.13}]
    pin_out vg1 $xv $yvg1

    # ---- vcas: one line over the whole Mcas row ----
    set xc [expr {$xm1b + $wcas + 0.8}]
    set heights [apcore_gate_lines $casa vcas [expr {$xcasa - 0.45}] [expr {$xc + 0.18}]]
    apcore_gate_lines $crep vcas
    apcore_gate_lines $casb vcas
    apcore_loop vcas [expr {$xm1b + $wcas + 0.35}] $heights
    via1 vcas $xc [lindex $heights 0] h v
    pin_out vcas $xc [lindex $heights 0]

    return [list [expr {$xvl - 0.3}] [expr {$xvr + 0.3}] $s1top $s1bottom 12.1]
}

# ===========================================================================
# Degeneration arm: switch, level resistor and the buses at both ends
# ===========================================================================
# Every arm is the same drawing from (x0, ytop) down: input bus, switch,
# substrate strip, level-node bus, resistor, return bus. Its wires are
# booked against the arm's group. Returns the places its callers join.

proc core::apcore_arm {group input node return gate name l x0 ytop gext} {
    set n sky130_fd_pr__nfet_01v8
    set width [expr {[apcore_width $n 5 $core::switch_fingers] + 3.0}]
    set x1 [expr {$x0 + $width}]
    set yedge [expr {$ytop - 8.6}]
    set yres [expr {$yedge - 4.2}]
    set yreturn [expr {$yres - 2.43}]
    set xres [expr {$x0 + $width / 2.0}]

    # ---- switch and its strip ----
    set core::group ""
    set spec [list x$group $n 5 0.15 $core::switch_fingers $gate [apcore_nets $node $input $core::switch_fingers]]
    set sw [lindex [apcore_row $group [expr {$x0 + 1.5}] $yedge 0 [list $spec]] 0]
    tap_strip p vss [expr {$x0 + 0.5}] [expr {$x1 - 0.5}] [expr {$yedge - 1.0}]
    set heights [apcore_gate_lines $sw $gate [expr {$x0 - $gext}] $x1]
    apcore_loop $gate [expr {$x0 + 1.15}] $heights

    # ---- current path ----
    set core::group $group
    apcore_bus $input $x0 [expr {$ytop - 3.0}] $x1 $ytop
    apcore_columns $sw [list $input [list [expr {$ytop - 1.56}] [lmap d {1.75 2.2 2.65} {expr {$ytop - $d}}]] \
                             $node  [list [expr {$yedge - 3.4}] [lmap d {1.9 2.5 3.1} {expr {$yedge - $d}}]]]
    apcore_bus $node $x0 [expr {$yedge - 3.6}] $x1 [expr {$yedge - 1.6}]

    # resistor, its ends contacted over their whole width
    set cell [make sky130_fd_pr__res_generic_l1 [list w 10 l $l]]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [u $xres] [u [expr {$yres - $l / 2.0}]]
    identify $name
    set ybottom [expr {$yres - $l}]
    set xa [expr {$xres - 5.0}]
    set xb [expr {$xres + 5.0}]
    paint_rect locali $xa $yres $xb [expr {$yres + 1.4}]
    paint_rect locali $xa [expr {$ybottom - 1.4}] $xb $ybottom
    wire $node metal1 $xa $yres $xb [expr {$yres + 1.4}]
    wire $return metal1 $xa [expr {$ybottom - 1.4}] $xb $ybottom
    wire $node metal2 $xa [expr {$yres + 0.65}] $xb [expr {$yedge - 2.2}]
    wire $return metal2 $xa [expr {$yreturn - 1.2}] $xb [expr {$ybottom - 0.65}]
    foreach {y1 y2} [list [expr {$yres + 0.2}] [expr {$yres + 0.6}] [expr {$ybottom - 0.6}] [expr {$ybottom - 0.2}]] {
        paint_rect mcon [expr {$xa + 0.1}] $y1 [expr {$xb - 0.1}] $y2
    }
    foreach {y1 y2 net} [list [expr {$yres + 0.75}] [expr {$yres + 1.3}] $node \
                              [expr {$ybottom - 1.3}] [expr {$ybottom - 0.75}] $return] {
        paint_rect via1 [expr {$xa + 0.1}] $y1 [expr {$xb - 0.1}] $y2
        book_entry $net via1 16
    }
    foreach {y1 y2 net} [list [expr {$yedge - 3.45}] [expr {$yedge - 2.35}] $node \
                              [expr {$yreturn - 1.1}] [expr {$yreturn - 0.15}] $return] {
        paint_rect via2 [expr {$xa + 0.1}] $y1 [expr {$xb - 0.1}] $y2
        book_entry $net via2 40
    }
    apcore_bus $return $x0 [expr {$yreturn - 3.0}] $x1 $yreturn
    set core::group ""

    return [dict create x0 $x0 x1 $x1 ystrip [expr {$yedge - 1.0}] ygate [lindex $heights 1] \
                yreturn $yreturn ybottom [expr {$yreturn - 3.0}]]
}

# ===========================================================================
# Switch decode: static CMOS under arm 0
# ===========================================================================

proc core::apcore_decode {x0 ytop} {
    set n sky130_fd_pr__nfet_01v8
    set p sky130_fd_pr__pfet_01v8
    set nmos [list \
        [list xninv12 $n 0.5 0.15 1 d12  {vss d12b}] \
        [list xninv24 $n 0.5 0.15 1 d24  {vss d24b}] \
        [list xnazero $n 0.5 0.15 1 d12  {vss gzero}] \
        [list xnbzero $n 0.5 0.15 1 d24  {gzero vss}] \
        [list xna12   $n 0.5 0.15 1 d12b {vss g12}] \
        [list xnb12   $n 0.5 0.15 1 d24  {g12 vss}] \
        [list xna24   $n 0.5 0.15 1 d12  {vss g24}] \
        [list xnb24   $n 0.5 0.15 1 d24b {g24 vss}]]
    set pmos [list \
        [list xpinv12 $p 1 0.15 1 d12  {vdd d12b}] \
        [list xpinv24 $p 1 0.15 1 d24  {vdd d24b}] \
        [list xpazero $p 2 0.15 1 d12  {vdd gzerox}] \
        [list xpbzero $p 2 0.15 1 d24  {gzerox gzero}] \
        [list xpa12   $p 2 0.15 1 d12b {vdd g12x}] \
        [list xpb12   $p 2 0.15 1 d24  {g12x g12}] \
        [list xpa24   $p 2 0.15 1 d12  {vdd g24x}] \
        [list xpb24   $p 2 0.15 1 d24b {g24x g24}]]

    # ---- floorplan ----
    set ypmos [expr {$ytop - 7.2}]
    set ynwtap [expr {$ypmos + 0.9}]
    set ynmos [expr {$ypmos - 7.4}]
    set ynsub [expr {$ynmos - 0.9}]
    channel c3 {gzerox g12x g24x gzero g12 g24 d12b d24b} [expr {$ypmos + 1.9}] 0.74
    channel c2 {d12 d24 d12b d24b} [expr {$ypmos - 3.2}] -0.74
    channel c1 {d12b d24b gzero g12 g24} [expr {$ynsub - 1.0}] -0.74

    set xstart [expr {$x0 + 0.5}]
    set nright [row dn -1 $xstart $ynmos 0.4 $nmos]
    set pright [row dp 1 $xstart $ypmos 0.4 $pmos]
    set right [expr {max($nright, $pright)}]

    # ---- ties ----
    tap_strip p vss [expr {$xstart + 0.3}] $right $ynsub
    set pext [row_extent dp]
    paint_rect nwell [expr {[lindex $pext 0] - 1.0}] [expr {[lindex $pext 1] - 0.7}] \
                     [expr {[lindex $pext 2] + 1.0}] [expr {$ynwtap + 0.6}]
    tap_strip n vdd [expr {[lindex $pext 0] - 0.5}] [expr {[lindex $pext 2] + 0.5}] $ynwtap

    route_row dn vss $ynsub c1 c2
    route_row dp vdd $ynwtap c3 c2

    set x [expr {$right + 1.0}]
    foreach net {d12b d24b gzero g12 g24} {
        riser $net $x
        set x [expr {$x + 0.6}]
    }
    return [dict create ynsub $ynsub ynwtap $ynwtap right $x]
}

# ===========================================================================
# apcore
# ===========================================================================

proc core::apcore {} {
    file delete -force apcore.mag
    load apcore
    set core::top apcore

    # ---- floorplan, in um ----
    set width [expr {[apcore_width sky130_fd_pr__nfet_01v8 5 $core::switch_fingers] + 3.0}]
    set x0    9.0
    set x12   [expr {$x0 + $width + 3.5}]
    set xend  [expr {$x12 + $width}]
    set ytop  12.1
    set xvssl [expr {$x0 - 2.6}]
    set xvssr [expr {$xend + 6.7}]
    set xvdd  [expr {$x0 - 6.0}]

    # ---- stack and the s1 bus ----
    # The s1 risers stand 1 um clear of the stack's vss risers and the vss
    # riser at the right 2 um clear of the s2 riser. Against 0.4 and 0.5 um,
    # that takes 1 fF off s1 and 4 fF off s2.
    lassign [apcore_stack [expr {$x0 + $width + 1.75}]] sl sr s1top s1bottom
    set core::group s1
    apcore_bus s1 $x0 $s1bottom $xend $s1top
    foreach x1 [list [expr {$sl - 3.8}] [expr {$sr + 1.0}]] {
        apcore_riser s1 $x1 $s1top [expr {$x1 + 2.8}] $ytop
        foreach dx {0.5 1.4 2.3} {
            pin_out s1 [expr {$x1 + $dx}] [expr {$ytop - 0.2}]
        }
    }
    set core::group ""

    # ---- arms ----
    set arm0  [apcore_arm arm0  s1 azero vss gzero Rlevel0  0.48 $x0  $s1top 0.98]
    set arm12 [apcore_arm arm12 s1 a12   s2  g12   Rlevel12 0.40 $x12 $s1top 2.48]
    set arm24 [apcore_arm arm24 s2 a24   vss g24   Rlevel24 0.75 $x12 [dict get $arm12 yreturn] 1.48]

    # ---- s2: arm 12's return to a riser at the right ----
    set core::group s2
    set ys2 [dict get $arm12 ybottom]
    apcore_bus s2 [expr {$xend - 0.1}] $ys2 [expr {$xend + 0.8}] [dict get $arm12 yreturn] 0
    apcore_riser s2 [expr {$xend + 0.5}] $ys2 [expr {$xend + 3.3}] $ytop
    foreach dx {0.5 1.4 2.3} {
        pin_out s2 [expr {$xend + 0.5 + $dx}] [expr {$ytop - 0.2}]
    }
    set core::group ""

    # ---- decode and the gate lanes ----
    set decode [apcore_decode $x0 [expr {[dict get $arm0 ybottom] - 0.5}]]
    foreach {arm net x} [list $arm0 gzero [expr {$x0 - 0.8}] \
                              $arm12 g12 [expr {$x12 - 2.3}] \
                              $arm24 g24 [expr {$x12 - 1.3}]] {
        via1 $net $x [dict get $arm ygate] h v
        strap $net c3 $x [dict get $arm ygate]
    }

    # ---- vss: risers at both sides from the arms' returns ----
    set ybottoml [dict get $decode ynsub]
    wire vss metal2 [expr {$xvssl - 1.4}] [expr {$ybottoml - 0.18}] [expr {$xvssl + 1.4}] [dict get $arm0 ybottom]
    apcore_riser vss [expr {$xvssl - 1.4}] [dict get $arm0 ybottom] [expr {$xvssl + 1.4}] $ytop
    apcore_riser vss [expr {$xvssr - 1.4}] [dict get $arm24 ybottom] [expr {$xvssr + 1.4}] $ytop
    foreach x [list $xvssl $xvssr] {
        foreach dx {-0.9 0 0.9} {
            pin_out vss [expr {$x + $dx}] [expr {$ytop - 0.2}]
        }
    }
    wire vss metal1 [expr {$xvssl - 0.3}] -1.185 [expr {$xvssr + 0.3}] -0.815
    via1 vss $xvssl -1.0 h h
    via1 vss $xvssr -1.0 h h
    foreach {x y} [list $xvssl $ybottoml $xvssl [dict get $arm0 ystrip] \
                        $xvssr [dict get $arm12 ystrip] $xvssr [dict get $arm24 ystrip]] {
        set xa [expr {$x < $x0 ? $x : $xend}]
        set xb [expr {$x < $x0 ? $x0 + 0.5 : $x}]
        wire vss metal1 [expr {$xa - 0.3}] [expr {$y - 0.185}] [expr {$xb + 0.3}] [expr {$y + 0.185}]
        via1 vss $x $y h h
    }
    foreach {x arm} [list $xvssl $arm0 $xvssr $arm24] {
        set y1 [dict get $arm ybottom]
        set y2 [dict get $arm yreturn]
        set xa [expr {$x < $x0 ? $x - 1.4 : $xend - 0.1}]
        set xb [expr {$x < $x0 ? $x0 + 0.1 : $x + 1.4}]
        apcore_bus vss $xa $y1 $xb $y2 0
    }

    # ---- vdd riser and the decode inputs ----
    set ynw [dict get $decode ynwtap]
    wire vdd metal1 [expr {$xvdd - 0.5}] [expr {$ynw - 0.185}] [expr {$x0 + 1.0}] [expr {$ynw + 0.185}]
    via1 vdd $xvdd $ynw h h
    wire vdd metal2 [expr {$xvdd - 0.5}] [expr {$ynw - 0.18}] [expr {$xvdd + 0.5}] $ytop
    pin_out vdd [expr {$xvdd - 0.28}] [expr {$ytop - 0.2}]
    pin_out vdd [expr {$xvdd + 0.28}] [expr {$ytop - 0.2}]
    foreach {net x} [list d12 [expr {$x0 - 4.6}] d24 [expr {$x0 - 5.2}]] {
        set y [track_y c2 $net]
        track_reach c2 $net $x
        via2 $net $x $y
        pin_out $net $x $y
    }

    draw_tracks
    section_done apcore
}
