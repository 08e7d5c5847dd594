# ---------------------------------------------------------------------------
# logic_netlist.tcl  a logic block's SPICE netlist, checked against the kit
# ---------------------------------------------------------------------------
# Run from the repository root, after flow/logic_synth.tcl:
#   tclsh flow/logic_netlist.tcl TOP          (delay_decode or tobttd_ctrl)
# Reads build/logic/TOP_raw.sp (write_spice, positional, supply pins open)
# and build/logic/TOP_mapped.v (named connections). Every instance must have
# the pin count of its cell's .subckt line in the kit, its named connections
# in the kit's order must be the positional ones, and its open pins must be
# exactly the supplies; the supplies are then tied to vdd and vss. Writes
# build/logic/TOP.sp, a .subckt with the fixed port list, kit cells
# instanced but not defined. Any mismatch: exit status 1.

set out   build/logic
set kit   $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
set outputs {d12_0 d12_1 d12_2 d12_3 d12_4 d12_5
             d24_0 d24_1 d24_2 d24_3 d24_4 d24_5
             sel0 sel1 sel2 sel3 sel4 sel5 sel6 err}
set supply  {VPWR vdd VPB vdd VGND vss VNB vss}

# ---- blocks ----
# inputs, the netlist's title, and a last line for its head
set blocks {
    delay_decode {{code0 code1 code2 code3 tap0 tap1 tap2}
                  "delay decode as sky130_fd_sc_hd cells" {}}
    tobttd_ctrl  {{load rst_n code0 code1 code2 code3 tap0 tap1 tap2}
                  "control block as sky130_fd_sc_hd cells"
                  "The trim words are not here: the channel joins pin and DAC by a wire."}
}
if {[llength $argv] != 1 || ![dict exists $blocks [lindex $argv 0]]} {
    puts stderr "logic_netlist: usage: tclsh flow/logic_netlist.tcl [join [dict keys $blocks] |]"
    exit 1
}
set top [lindex $argv 0]
lassign [dict get $blocks $top] inputs title note
set ports [concat $inputs $outputs vdd vss]

proc fail {message} {
    puts stderr "logic_netlist: $message"
    exit 1
}

proc slurp {path} {
    if {[catch {open $path r} handle]} {
        fail "cannot read $path"
    }
    set text [read $handle]
    close $handle
    return $text
}

# bus bit to port name: code[3] or code.3 -> code3, d12[0] -> d12_0;
# an inner bus bit net_4[2] -> net_4_2
proc port_name {net} {
    if {[regexp {^(\w+)[\[.](\d+)\]?$} $net -> bus bit]} {
        if {$bus in {code tap sel}} {
            return $bus$bit
        }
        return ${bus}_$bit
    }
    return $net
}

# ---------------------------------------------------------------------------
# Kit pin order
# ---------------------------------------------------------------------------
set text [slurp $kit]
regsub -all {\n\+} $text { } text
set kitpins [dict create]
foreach line [split $text "\n"] {
    if {[regexp {^\.subckt\s+(sky130_fd_sc_hd__\S+)\s+(.*)$} $line -> cell pins]} {
        dict set kitpins $cell [regexp -all -inline {\S+} $pins]
    }
}

# ---------------------------------------------------------------------------
# Named connections from the mapped Verilog
# ---------------------------------------------------------------------------
set named {}
set current ""
foreach line [split [slurp $out/${top}_mapped.v] "\n"] {
    if {[regexp {^\s*(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\($} $line -> cell name]} {
        set current [list $cell $name [dict create]]
    } elseif {$current ne "" && [regexp {^\s*\.(\w+)\((.*)\),?$} $line -> pin net]} {
        set connections [lindex $current 2]
        dict set connections $pin [port_name [string trim $net]]
        lset current 2 $connections
    } elseif {$current ne "" && [regexp {^\s*\);} $line]} {
        lappend named $current
        set current ""
    } elseif {[regexp {^\s*assign\s} $line]} {
        fail "mapped netlist has an assign (a net joined to another): $line"
    }
}
if {[llength $named] == 0} {
    fail "no cell instances in $out/${top}_mapped.v"
}

# ---------------------------------------------------------------------------
# Positional instances from write_spice, checked
# ---------------------------------------------------------------------------
set instances {}
set pool $named
foreach line [split [slurp $out/${top}_raw.sp] "\n"] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "*"} {
        continue
    }
    if {![string match {X*} $line]} {
        fail "unexpected element in the raw netlist: $line"
    }
    set words [regexp -all -inline {\S+} $line]
    set name  [lindex $words 0]
    set cell  [lindex $words end]
    set nets  [lrange $words 1 end-1]
    if {![dict exists $kitpins $cell]} {
        fail "$name: cell $cell has no .subckt line in the kit"
    }
    set pins [dict get $kitpins $cell]
    if {[llength $nets] != [llength $pins]} {
        fail "$name ($cell): [llength $nets] pins, the kit's .subckt has [llength $pins]"
    }
    # supplies where the kit puts them, signals named as in the Verilog
    set tied {}
    set signals [dict create]
    foreach pin $pins net $nets {
        set open [string match {_NC*} $net]
        if {[dict exists $supply $pin]} {
            if {!$open} {
                fail "$name ($cell): supply pin $pin carries signal $net"
            }
            lappend tied [dict get $supply $pin]
        } else {
            if {$open} {
                fail "$name ($cell): signal pin $pin is open"
            }
            set net [port_name $net]
            dict set signals $pin $net
            lappend tied $net
        }
    }
    # the named instance of this cell whose connections match pin by pin
    set found -1
    for {set k 0} {$k < [llength $pool]} {incr k} {
        lassign [lindex $pool $k] vcell vname connections
        if {$vcell ne $cell} {
            continue
        }
        if {[lsort [dict keys $connections]] ne [lsort [dict keys $signals]]} {
            fail "$vname ($cell): pins [lsort [dict keys $connections]], the kit's signal pins [lsort [dict keys $signals]]"
        }
        set same 1
        dict for {pin net} $signals {
            if {[dict get $connections $pin] ne $net} {
                set same 0
                break
            }
        }
        if {$same} {
            set found $k
            break
        }
    }
    if {$found < 0} {
        fail "$name ($cell): pin order [join $nets { }] matches no named instance (kit order: $pins)"
    }
    set pool [lreplace $pool $found $found]
    lappend instances [list $name $tied $cell]
}
if {[llength $pool] != 0} {
    fail "[llength $pool] named instances have no positional counterpart"
}

# ---------------------------------------------------------------------------
# Ports: every input read, every output driven by a cell
# ---------------------------------------------------------------------------
set used [dict create]
foreach instance $instances {
    foreach net [lindex $instance 1] {
        dict set used $net 1
    }
}
foreach port $ports {
    if {![dict exists $used $port]} {
        fail "port $port is connected to no cell"
    }
}

# ---------------------------------------------------------------------------
# Write
# ---------------------------------------------------------------------------
set handle [open $out/$top.sp w]
puts $handle "* ---------------------------------------------------------------------------"
puts $handle "* $top.sp  $title"
puts $handle "* ---------------------------------------------------------------------------"
puts $handle "* Generated by flow/logic_synth.tcl and flow/logic_netlist.tcl from"
puts $handle "* rtl/$top.sv. Kit cells are instanced, not defined: the kit's"
puts $handle "* sky130_fd_sc_hd.spice supplies them. Pins in the kit's .subckt order."
if {$note ne {}} {
    puts $handle "* $note"
}
puts $handle ""
set header ".subckt $top"
set row $header
foreach port $ports {
    if {[string length "$row $port"] > 100} {
        puts $handle $row
        set row "+"
    }
    append row " $port"
}
puts $handle $row
foreach instance $instances {
    lassign $instance name nets cell
    puts $handle "$name [join $nets { }] $cell"
}
puts $handle ".ends $top"
close $handle

puts "logic_netlist: [llength $instances] instances checked against the kit; wrote $out/$top.sp"
