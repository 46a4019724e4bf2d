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

cleanupTests
