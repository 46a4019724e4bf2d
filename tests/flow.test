package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow report.tcl]
set scratch [file join $root build tests flow]

# one path of report_checks, reduced to the lines that the reader uses
proc path_block {corner slack} {
    set verdict [expr {$slack < 0 ? "VIOLATED" : "MET"}]
    return [join [list \
        "Startpoint: start (input port clocked by clk)" \
        "Endpoint: done\$_DFFE_PN0P_ (rising edge-triggered flip-flop clocked by clk)" \
        "Path Group: clk" \
        "Path Type: max" \
        "Corner: $corner" \
        "" \
        "                                       19.8806   data required time" \
        "                                       -7.8161   data arrival time" \
        "-------------------------------------------------------------------------------------" \
        [format "                                       %.4f   slack (%s)" $slack $verdict] \
        "" ""] \n]
}

proc heading {title} {
    return "\n==========================================================================\n$title\n--------------------------------------------------------------------------\n"
}

# slacks: corner -> side -> list of path slacks
proc corners_text {slacks {setup ""}} {
    set text [heading "finish check_setup -verbose"]
    append text $setup
    dict for {corner sides} $slacks {
        dict for {side values} $sides {
            append text [heading "finish report_checks -path_delay $side -scenes $corner"]
            foreach value $values {
                append text [path_block $corner $value]
            }
            if {![llength $values]} {
                append text "No paths found.\n"
            }
        }
    }
    return $text
}

proc write_case {name files} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    dict for {file text} $files {
        set channel [open [file join $folder $file] w]
        puts -nonewline $channel $text
        close $channel
    }
    return $folder
}

set known {
    slow {max {12.0645 1.7199 12.3821} min {0.4621 0.2241}}
    fast {max {13.1254 1.8872} min {0.2038 0.1210}}
}
set route_log "\[INFO DRT-0199\]   Number of violations = 9.\n\[INFO DRT-0199\]   Number of violations = 0.\n\[INFO ANT-0002\] Found 2 net violations.\n\[INFO ANT-0001\] Found 2 pin violations.\n\[INFO ANT-0002\] Found 0 net violations.\n"

proc case {name args} {
    set files [dict create \
        6_finish_corners.rpt [corners_text $::known] \
        5_route_drc.rpt "" \
        5_2_route.log $::route_log]
    foreach {file text} $args {
        if {$text eq "-"} {
            dict unset files $file
        } else {
            dict set files $file $text
        }
    }
    set folder [write_case $name $files]
    return [flow_report::figures $folder $folder]
}

test flow-known {the worst path of each corner and side, and a clean route} -body {
    case known
} -result {setup_slack_slow_ns 1.7199 hold_slack_slow_ns 0.2241 setup_slack_fast_ns 1.8872 hold_slack_fast_ns 0.1210 violations 0}

test flow-order {the worst slack whichever path comes first} -body {
    set forward [corners_text {slow {max {0.5 3.0} min {0.2 0.9}} fast {max {0.4 2.0} min {0.1 0.7}}}]
    set backward [corners_text {slow {max {3.0 0.5} min {0.9 0.2}} fast {max {2.0 0.4} min {0.7 0.1}}}]
    list [case forward 6_finish_corners.rpt $forward] [case backward 6_finish_corners.rpt $backward]
} -result [lrepeat 2 {setup_slack_slow_ns 0.5000 hold_slack_slow_ns 0.2000 setup_slack_fast_ns 0.4000 hold_slack_fast_ns 0.1000 violations 0}]

test flow-corners-apart {slow and fast are read from their own sections} -body {
    dict get [case apart 6_finish_corners.rpt [corners_text {fast {max {4.0} min {0.3}} slow {max {2.0} min {0.6}}}]] \
        setup_slack_slow_ns
} -result 2.0000

test flow-violated {a negative slack comes out negative} -body {
    dict get [case violated 6_finish_corners.rpt [corners_text {slow {max {-0.3125 1.0} min {0.2}} fast {max {1.0} min {0.1}}}]] \
        setup_slack_slow_ns
} -result -0.3125

test flow-swapped-sign {a slack whose sign disagrees with its verdict fails} -body {
    set text [string map {"1.7199   slack (MET)" "-1.7199   slack (MET)"} [corners_text $::known]]
    case swapped 6_finish_corners.rpt $text
} -returnCodes error -match glob -result {slack -1.7199 is marked MET*}

test flow-violations {router and antenna counts add up} -body {
    set drc "violation type: Short\n\tsrcs: net1 net2\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\nviolation type: EOL\n\tsrcs: net3\n\tbbox = ( 5, 6 ) - ( 7, 8 ) on Layer Metal3\n"
    set log "\[INFO DRT-0199\]   Number of violations = 2.\n\[INFO ANT-0002\] Found 3 net violations.\n"
    dict get [case violations 5_route_drc.rpt $drc 5_2_route.log $log] violations
} -result 5

test flow-last-antenna {the last antenna check counts, not an earlier one} -body {
    set log "\[INFO DRT-0199\]   Number of violations = 0.\n\[INFO ANT-0002\] Found 0 net violations.\n\[INFO ANT-0002\] Found 4 net violations.\n"
    dict get [case antenna 5_2_route.log $log] violations
} -result 4

test flow-missing-corners {a missing corner report fails} -body {
    case missing_corners 6_finish_corners.rpt -
} -returnCodes error -match glob -result {missing report *6_finish_corners.rpt}

test flow-missing-drc {a missing router report fails} -body {
    case missing_drc 5_route_drc.rpt -
} -returnCodes error -match glob -result {missing report *5_route_drc.rpt}

test flow-missing-log {a missing route log fails} -body {
    case missing_log 5_2_route.log -
} -returnCodes error -match glob -result {missing report *5_2_route.log}

test flow-missing-section {a corner without its hold section fails} -body {
    case missing_section 6_finish_corners.rpt [corners_text {slow {max {1.0} min {0.2}} fast {max {1.0}}}]
} -returnCodes error -match glob -result {no section 'finish report_checks -path_delay min -scenes fast'*}

test flow-no-paths {a section without a timed path fails} -body {
    case no_paths 6_finish_corners.rpt [corners_text {slow {max {1.0} min {0.2}} fast {max {} min {0.1}}}]
} -returnCodes error -match glob -result {no timed path under 'finish report_checks -path_delay max -scenes fast'*}

test flow-garbled-slack {a slack that is no number fails} -body {
    set text [string map {"0.1210   slack (MET)" "0.12.10   slack (MET)"} [corners_text $::known]]
    case garbled_slack 6_finish_corners.rpt $text
} -returnCodes error -match glob -result {unparsed slack*}

test flow-cut-path {a path cut off before its slack fails} -body {
    set text [corners_text $::known]
    set at [string last "slack (MET)" $text]
    case cut 6_finish_corners.rpt [string range $text 0 [expr {$at - 30}]]
} -returnCodes error -match glob -result {unparsed paths under*}

test flow-wrong-corner {a path of the other corner in a section fails} -body {
    set text [string map {"Corner: fast" "Corner: slow"} [corners_text $::known]]
    case wrong_corner 6_finish_corners.rpt $text
} -returnCodes error -match glob -result {a path of corner slow under*}

test flow-unconstrained {a warning of check_setup fails} -body {
    set text [corners_text $::known "Warning: There is 1 unconstrained endpoint.\n  osc_meta\$_DFF_PN0_/D\n"]
    case unconstrained 6_finish_corners.rpt $text
} -returnCodes error -match glob -result {check_setup in *unconstrained endpoint*}

test flow-garbled-drc {an unparsed line in the router report fails} -body {
    case garbled_drc 5_route_drc.rpt "violation type: Short\ngarbage\n"
} -returnCodes error -match glob -result {unparsed line in *}

test flow-drc-disagrees {a router report that disagrees with the router's log fails} -body {
    case disagrees 5_route_drc.rpt "violation type: Short\n\tsrcs: net1\n"
} -returnCodes error -match glob -result {the router's log counts 0 violations, its report 1}

test flow-no-antenna {a route log without an antenna check fails} -body {
    case no_antenna 5_2_route.log "\[INFO DRT-0199\]   Number of violations = 0.\n"
} -returnCodes error -match glob -result {no antenna check in *no_antenna/5_2_route.log}

test flow-garbled-antenna {an antenna count that is no number fails} -body {
    case garbled_antenna 5_2_route.log "\[INFO DRT-0199\]   Number of violations = 0.\n\[INFO ANT-0002\] Found x net violations.\n"
} -returnCodes error -match glob -result {unparsed antenna count*}

file delete -force $scratch
cleanupTests
