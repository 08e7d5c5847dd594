# ---------------------------------------------------------------------------
# ctrl_figures.tcl  violations and slack from the flow's metrics
# ---------------------------------------------------------------------------

package require json

namespace eval ::flow_figures {
    # routed design: detailed-route DRC and antenna
    variable route_keys {
        detailedroute__route__drc_errors
        detailedroute__antenna__violating__nets
    }
    # final timing, both corners, with the SDC's derate
    variable drv_keys {
        finish__timing__drv__max_slew
        finish__timing__drv__max_cap
        finish__timing__drv__max_fanout
    }
}

proc ::flow_figures::read_metrics {path} {
    if {![file readable $path]} {
        error "flow: no metrics at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[catch {::json::json2dict $text} metrics]} {
        error "flow: $path is not JSON: $metrics"
    }
    return $metrics
}

proc ::flow_figures::metric {metrics key what} {
    if {![dict exists $metrics $key]} {
        error "flow: $what has no $key"
    }
    set value [dict get $metrics $key]
    if {![string is double -strict $value]} {
        error "flow: $key in $what is '$value', not a number"
    }
    return $value
}

proc ::flow_figures::count {metrics key what} {
    set value [metric $metrics $key $what]
    if {$value != int($value) || $value < 0} {
        error "flow: $key in $what is $value, not a count"
    }
    return [expr {int($value)}]
}

# Figures from the metrics of detailed routing and of the final report
proc ::flow_figures::figures {route final} {
    variable route_keys
    variable drv_keys
    set violations 0
    foreach key $route_keys {
        incr violations [count $route $key "the route metrics"]
    }
    foreach key $drv_keys {
        incr violations [count $final $key "the final metrics"]
    }
    return [dict create \
                violations     $violations \
                setup_slack_ns [metric $final finish__timing__setup__ws "the final metrics"] \
                hold_slack_ns  [metric $final finish__timing__hold__ws "the final metrics"]]
}

proc ::flow_figures::main {work} {
    set logs [file join $work logs sky130hd tobttd_ctrl base]
    set route [read_metrics [file join $logs 5_2_route.json]]
    set final [read_metrics [file join $logs 6_report.json]]
    dict for {name value} [figures $route $final] {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 1} {
        puts stderr "usage: tclsh flow/ctrl_figures.tcl WORK_HOME"
        exit 2
    }
    if {[catch {::flow_figures::main [lindex $::argv 0]} message]} {
        puts stderr $message
        exit 1
    }
}
