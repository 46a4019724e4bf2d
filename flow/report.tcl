# slack and violations from the reports and logs of a stock flow run
namespace eval flow_report {}

proc flow_report::read {path} {
    if {![file exists $path]} {
        error "missing report $path"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel
    return $text
}

# the body under a title in the flow's ruled sections
proc flow_report::section {text title path} {
    set lines [split $text \n]
    set count [llength $lines]
    for {set i 1} {$i < $count - 1} {incr i} {
        if {[string trim [lindex $lines $i]] ne $title} continue
        if {![string match ====* [lindex $lines [expr {$i - 1}]]] ||
                ![string match ----* [lindex $lines [expr {$i + 1}]]]} continue
        set body {}
        for {set j [expr {$i + 2}]} {$j < $count} {incr j} {
            set line [lindex $lines $j]
            if {[string match ====* $line]} break
            if {[string trim $line] ne ""} {
                lappend body [string trim $line]
            }
        }
        return $body
    }
    error "no section '$title' in $path"
}

# an empty check_setup: every port and endpoint constrained, no loop, no unclocked register
proc flow_report::constrained {path} {
    set body [section [read $path] "finish check_setup -verbose" $path]
    if {[llength $body]} {
        error "check_setup in $path: [join $body { / }]"
    }
}

# the worst of the paths that report_checks lists for one corner; side max is setup, min is hold
proc flow_report::worst_slack {path corner side} {
    set title "finish report_checks -path_delay $side -scenes $corner"
    set body [section [read $path] $title $path]
    set starts 0
    set corners 0
    set slacks {}
    foreach line $body {
        if {[string match "Startpoint:*" $line]} {
            incr starts
        } elseif {[regexp {^Corner: (\S+)$} $line -> name]} {
            if {$name ne $corner} {
                error "a path of corner $name under '$title' in $path"
            }
            incr corners
        } elseif {[string match "*slack (*" $line]} {
            if {![regexp {^(-?[0-9]+(?:\.[0-9]+)?)\s+slack \((MET|VIOLATED)\)$} $line -> value verdict]} {
                error "unparsed slack under '$title' in $path: $line"
            }
            if {($verdict eq "MET") != ($value >= 0)} {
                error "slack $value is marked $verdict under '$title' in $path"
            }
            lappend slacks $value
        }
    }
    if {![llength $slacks]} {
        error "no timed path under '$title' in $path"
    }
    if {$starts != [llength $slacks] || $corners != [llength $slacks]} {
        error "unparsed paths under '$title' in $path: $starts starts, $corners corners, [llength $slacks] slacks"
    }
    return [tcl::mathfunc::min {*}$slacks]
}

# the detailed router's violation list: a header line for each, its details indented
proc flow_report::drc_count {path} {
    set count 0
    foreach line [split [read $path] \n] {
        if {[string trim $line] eq ""} continue
        if {[string match "violation type:*" $line]} {
            incr count
        } elseif {![string is space [string index $line 0]]} {
            error "unparsed line in $path: $line"
        }
    }
    return $count
}

# the router's last count in its log
proc flow_report::router_count {path} {
    set found [regexp -all -inline -line {\[INFO DRT-0199\]\s+Number of violations = (\S+)\.$} [read $path]]
    if {![llength $found]} {
        error "no violation count of the router in $path"
    }
    set value [lindex $found end]
    if {![string is integer -strict $value] || $value < 0} {
        error "unparsed violation count in $path: $value"
    }
    return $value
}

# the last antenna check of the route log
proc flow_report::antenna_count {path} {
    set found [regexp -all -inline -line {\[INFO ANT-0002\] Found (\S+) net violations\.} [read $path]]
    if {![llength $found]} {
        error "no antenna check in $path"
    }
    set value [lindex $found end]
    if {![string is integer -strict $value] || $value < 0} {
        error "unparsed antenna count in $path: $value"
    }
    return $value
}

proc flow_report::figures {reports logs} {
    set corners [file join $reports 6_finish_corners.rpt]
    constrained $corners
    set figures [dict create]
    foreach corner {slow fast} {
        dict set figures setup_slack_${corner}_ns [worst_slack $corners $corner max]
        dict set figures hold_slack_${corner}_ns [worst_slack $corners $corner min]
    }
    set drc [drc_count [file join $reports 5_route_drc.rpt]]
    set route [file join $logs 5_2_route.log]
    if {[router_count $route] != $drc} {
        error "the router's log counts [router_count $route] violations, its report $drc"
    }
    set antenna [antenna_count $route]
    dict set figures violations [expr {$drc + $antenna}]
    return $figures
}
