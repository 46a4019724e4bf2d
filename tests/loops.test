package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. benches loops.tcl]

set netlist {.subckt top a b
xm1 a net b vss sg13_lv_nmos w=1u l=1u
.ends top
.subckt cell vdd net out
xm1 out net vdd vdd sg13_lv_pmos w=2u l=1u
xm2 out net vdd vdd sg13_lv_pmos w=2u l=1u
xm3 net net vss vss sg13_lv_nmos w=1u l=1u
.ends cell}

test cut-listed {only the listed device of the named cell moves to the loop side} -body {
    set lines [split [break_net $netlist cell net {xm2}] \n]
    list [lindex $lines 1] [lindex $lines 4] [lindex $lines 5] [lindex $lines 6]
} -result {{xm1 a net b vss sg13_lv_nmos w=1u l=1u} {xm1 out net vdd vdd sg13_lv_pmos w=2u l=1u} {xm2 out net_loop vdd vdd sg13_lv_pmos w=2u l=1u} {xm3 net net vss vss sg13_lv_nmos w=1u l=1u}}

test cut-every-node {a diode's drain and gate both move} -body {
    lindex [split [break_net $netlist cell net {xm3}] \n] 6
} -result {xm3 net_loop net_loop vss vss sg13_lv_nmos w=1u l=1u}

test cut-missing-device {a device that is not in the cell fails} -body {
    break_net $netlist cell net {xm4}
} -returnCodes error -match glob -result "no device xm4*"

test cut-missing-net {a device without the net fails} -body {
    break_net $netlist top out {xm1}
} -returnCodes error -match glob -result "*has no node out"

test cut-parameter {a parameter value equal to the net's name is left alone} -body {
    lindex [split [break_net ".subckt cell net\nxm1 net b sg13_lv_nmos l=net\n.ends cell" cell net {xm1}] \n] 1
} -result {xm1 net_loop b sg13_lv_nmos l=net}

test deck-quiet-input {the fixture's input drive is off before the first ac run} -body {
    set text [deck header.spice cut.spice out]
    set first [string first "\nac " $text]
    set quiet {}
    foreach source {iinp iinn} {
        set at [string first "alter $source ac=0" $text]
        lappend quiet [expr {$at >= 0 && $at < $first}]
    }
    set quiet
} -result {1 1}

test deck-search-first {the 2.5 mhz setting is searched before any loop is opened, and its end runs at the voltage found} -body {
    set text [deck header.spice cut.spice out]
    set search [string first ".include benches/search.inc" $text]
    set first [string first "\nac " $text]
    list [regexp {\.csparam search_first=2\n} $text] [expr {$search >= 0 && $search < $first}] \
        [regexp {let const.ns_goal = const.found\[2\]\n.include benches/op_move.inc\n} $text] \
        [regexp {wrdata out/bias_wcdma.dat} $text]
} -result {1 1 1 1}

test dc-gain-lowest {the gain at the lowest frequency, in either order of the rows} -body {
    list [dc_gain {10 100 1000} {41.5 40.0 20.0} {-0.5 -5 -60}] \
        [dc_gain {1000 100 10} {20.0 40.0 41.5} {-60 -5 -0.5}]
} -result {41.5 41.5}

test dc-gain-wrapped {a phase near 360 degrees is negative feedback} -body {
    dc_gain {10 100} {12.0 11.0} {359.5 350}
} -result 12.0

test dc-gain-positive {a loop near 180 degrees at the lowest frequency fails} -body {
    dc_gain {10 100} {12.0 11.0} {179.0 170.0}
} -returnCodes error -match glob -result "*not negative feedback"

# every loop and end: 40 db and -1 deg at 10 hz, 0 db crossed halfway to -120 deg
proc loop_folder {} {
    set folder [file join [temporaryDirectory] loops_case]
    file delete -force $folder
    file mkdir $folder
    foreach {name loop} $::loops {
        foreach {end vctrl} $::ends {
            set channel [open [file join $folder ${name}_$end.dat] w]
            foreach {f gain phase} {10 40.0 -1.0 1e3 20.0 -90.0 1e5 -20.0 -150.0} {
                puts $channel "$f $gain $f $phase"
            }
            close $channel
        }
    }
    return $folder
}

test report-known {dc gains and margins of every end} -body {
    report [loop_folder]
} -cleanup {
    file delete -force [file join [temporaryDirectory] loops_case]
} -match glob -output "bias_pm_wcdma_deg = 60\nbias_dc_wcdma_db = 40\nbias_pm_lo_deg = 60\nbias_dc_lo_db = 40\n*step_pm_hi_deg = 60\n*cmfb_pm_hi_deg = 60\n"

test report-garbled {a garbled table fails the bench} -body {
    set folder [loop_folder]
    set channel [open [file join $folder bias_wcdma.dat] a]
    puts $channel "1e6 nan 1e6 -170"
    close $channel
    report $folder
} -cleanup {
    file delete -force [file join [temporaryDirectory] loops_case]
} -returnCodes error -match glob -result "unparsed line*"

test report-missing {a missing table fails the bench} -body {
    set folder [loop_folder]
    file delete [file join $folder bias_wcdma.dat]
    report $folder
} -cleanup {
    file delete -force [file join [temporaryDirectory] loops_case]
} -returnCodes error -match glob -result "missing data file*"

cleanupTests
