# ---------------------------------------------------------------------------
# ngspice.tcl  one ngspice process held through a pipe
# ---------------------------------------------------------------------------
# Models load once; every step after that is a command. Any line in which
# ngspice reports an error fails the command that caused it.

namespace eval ::ngspice {
    variable marker "@@tobttd-done@@"
    variable log {}
}

proc ::ngspice::open_deck {deck {log {}}} {
    variable marker
    if {![file readable $deck]} {
        error "ngspice: no deck at $deck"
    }
    if {[auto_execok ngspice] eq {}} {
        error "ngspice: not on PATH"
    }
    set handle [open "|ngspice -p [list $deck] 2>@1" r+]
    fconfigure $handle -buffering line -translation lf
    set ::ngspice::log $log
    command $handle "set num_threads=1"
    return $handle
}

# Sends one command and returns what ngspice printed for it.
proc ::ngspice::command {handle text} {
    variable marker
    variable log
    puts $handle $text
    puts $handle "echo $marker"
    set out {}
    while {1} {
        if {[gets $handle line] < 0} {
            error "ngspice: the process ended during '$text':\n[join [lrange $out end-20 end] \n]"
        }
        if {[string match "*$marker*" $line] && ![string match "*echo $marker*" $line]} {
            break
        }
        lappend out $line
    }
    if {$log ne {}} {
        set channel [open $log a]
        puts $channel "> $text"
        puts $channel [join $out \n]
        close $channel
    }
    foreach line $out {
        if {[regexp -nocase {(^|[^a-z_])error([^a-z_]|$)} $line] && ![string match "*echo $marker*" $line]} {
            error "ngspice: '$text' failed: $line"
        }
        if {[string match "*singular matrix*" $line] || [string match "*Timestep too small*" $line] \
                || [string match "*doAnalyses: *" $line] || [string match "*simulation(s) aborted*" $line]} {
            error "ngspice: '$text' failed: $line"
        }
    }
    return $out
}

proc ::ngspice::close_deck {handle} {
    catch {puts $handle quit}
    catch {close $handle}
}
