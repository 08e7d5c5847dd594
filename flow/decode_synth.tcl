# ---------------------------------------------------------------------------
# decode_synth.tcl  delay_decode synthesis to sky130_fd_sc_hd cells
# ---------------------------------------------------------------------------
# Run from the repository root: yosys -c flow/decode_synth.tcl
# Writes, under build/logic:
#   kit_cells_bb.v            blackbox cells, ports in the kit's .subckt order
#   delay_decode_mapped.v     the mapped netlist, named connections
#   delay_decode_raw.sp       write_spice output, positional, supplies open
# flow/decode_netlist.tcl then checks the raw netlist against the kit and
# writes build/logic/delay_decode.sp.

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
read_slang rtl/delay_decode.sv
synth -top delay_decode -flatten
# low-power cells need supplies of their own: kept out
abc -liberty $liberty -dont_use *lpflow*
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
yosys rename -enumerate -pattern gate_% c:*
yosys rename -enumerate -pattern net_% w:*

# ---------------------------------------------------------------------------
# Check and write
# ---------------------------------------------------------------------------
read_verilog -lib $out/kit_cells_bb.v
hierarchy -check -top delay_decode
check -assert
stat -liberty $liberty
write_verilog -noattr $out/delay_decode_mapped.v
write_spice -inames -neg vss -pos vdd $out/delay_decode_raw.sp
