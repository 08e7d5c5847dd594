# ---------------------------------------------------------------------------
# logic_synth.tcl  a logic block's synthesis to sky130_fd_sc_hd cells
# ---------------------------------------------------------------------------
# Run from the repository root: LOGIC_TOP=TOP yosys -c flow/logic_synth.tcl
# with TOP delay_decode or tobttd_ctrl. Writes, under build/logic:
#   kit_cells_bb.v            blackbox cells, ports in the kit's .subckt order
#   TOP_mapped.v              the mapped netlist, named connections
#   TOP_raw.sp                write_spice output, positional, supplies open
#   tobttd_ctrl_gates.v       the mapped block with its trim ports, for Icarus
# flow/logic_netlist.tcl then checks the raw netlist against the kit and
# writes build/logic/TOP.sp.

yosys -import

set kit     $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set liberty $kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set spice   $kit/spice/sky130_fd_sc_hd.spice
set out     build/logic
file mkdir $out

# ---------------------------------------------------------------------------
# Pin directions from the liberty
# ---------------------------------------------------------------------------
read_liberty -lib $liberty
write_verilog -blackboxes $out/liberty_cells.v
design -reset

set direction [dict create]
set handle [open $out/liberty_cells.v r]
set module ""
while {[gets $handle line] >= 0} {
    if {[regexp {^module\s+(\S+)\(} $line -> name]} {
        set module $name
    } elseif {[regexp {^\s*(input|output|inout)\s+(\w+);} $line -> dir pin]} {
        dict set direction $module $pin $dir
    }
}
close $handle

# ---------------------------------------------------------------------------
# Blackbox cells in the kit's .subckt order
# ---------------------------------------------------------------------------
# write_spice writes an instance's pins in its module's port order; without a
# module it guesses, and it drops the supplies. Supplies are inout here.
set handle [open $spice r]
set text [read $handle]
close $handle
regsub -all {\n\+} $text { } text

set blackbox [open $out/kit_cells_bb.v w]
puts $blackbox "// sky130_fd_sc_hd cells as blackboxes, ports in the kit's .subckt order"
foreach line [split $text "\n"] {
    if {![regexp {^\.subckt\s+(sky130_fd_sc_hd__\S+)\s+(.*)$} $line -> cell pins]} {
        continue
    }
    # low-power cells are kept out of the mapping (below)
    if {![dict exists $direction $cell] || [string match *lpflow* $cell]} {
        continue
    }
    set declarations {}
    foreach pin $pins {
        if {[dict exists $direction $cell $pin]} {
            set dir [dict get $direction $cell $pin]
        } elseif {$pin in {VGND VNB VPB VPWR}} {
            set dir inout
        } else {
            error "cell $cell: pin $pin is neither in the liberty nor a supply"
        }
        lappend declarations "  $dir $pin;"
    }
    puts $blackbox "(* blackbox *)"
    puts $blackbox "module $cell ([join $pins {, }]);"
    puts $blackbox [join $declarations "\n"]
    puts $blackbox "endmodule"
}
close $blackbox

# ---------------------------------------------------------------------------
# Synthesis
# ---------------------------------------------------------------------------
set top $::env(LOGIC_TOP)
if {$top eq "delay_decode"} {
    read_slang rtl/delay_decode.sv
    synth -top delay_decode -flatten
} elseif {$top eq "tobttd_ctrl"} {
    # read_verilog rather than read_slang: slang's latches come out with the
    # reset muxed into D, which races the gate when rst_n rises. This front
    # end gives $_DLATCH_PN0_, the kit's dlrtp, as the OpenROAD flow reads it.
    read_verilog -sv rtl/delay_decode.sv rtl/tobttd_ctrl.sv
    synth -top tobttd_ctrl -flatten
    techmap -map flow/latch_map.v
} else {
    error "logic_synth: LOGIC_TOP '$top' is neither delay_decode nor tobttd_ctrl"
}
# low-power cells need supplies of their own: kept out
abc -liberty $liberty -dont_use *lpflow*
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO

if {$top eq "tobttd_ctrl"} {
    # the whole block, trim words included, for the gate-level logic bench
    write_verilog -noattr $out/tobttd_ctrl_gates.v

    # The trim words are wires from pin to DAC in the channel netlist, so
    # their ports leave the SPICE build.
    foreach port {r1 r2 r3 r4 r5 r6 g r1_dac r2_dac r3_dac r4_dac r5_dac r6_dac g_dac} {
        delete -port tobttd_ctrl/$port
    }
    splitnets
    yosys rename -hide w:* c:*
}
opt_clean -purge
yosys rename -enumerate -pattern gate_% c:*
yosys rename -enumerate -pattern net_% w:*

# ---------------------------------------------------------------------------
# Check and write
# ---------------------------------------------------------------------------
read_verilog -lib $out/kit_cells_bb.v
hierarchy -check -top $top
check -assert
stat -liberty $liberty
write_verilog -noattr $out/${top}_mapped.v
write_spice -inames -neg vss -pos vdd $out/${top}_raw.sp
