package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. benches model.tcl]

proc near {value expected tolerance} {
    return [expr {abs($value / $expected - 1.0) < $tolerance}]
}

proc complex_table {path rows} {
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

# block runs of a known integrator: node conductance, capacitance and capacitor lead,
# a weighted branch with a first-order lag, and a capacitive drain with some conductance
proc block_tables {conductance capacitance lead g tau weight drain_c {sign 1.0}} {
    set node {}
    set output {}
    set drain {}
    set pi [expr {acos(-1)}]
    for {set i 0} {$i <= 200} {incr i} {
        set f [expr {500.0 * pow(10.0, $i / 50.0)}]
        set w [expr {2.0 * $pi * $f}]
        # capacitor with its lead: j w c / (1 + j w lead)
        lassign [model_fit::divide [list 0.0 [expr {$w * $capacitance}]] [list 1.0 [expr {$w * $lead}]]] yr yi
        set admittance [list [expr {$conductance + 2.0 * $yr}] [expr {2.0 * $yi}]]
        set v [model_fit::divide {1.0 0.0} $admittance]
        lappend node [list $f {*}$v]
        set gm [model_fit::divide [list [expr {$sign * $weight * $g}] 0.0] [list 1.0 [expr {$w * $tau}]]]
        lassign $v vr vi
        lassign $gm gr gi
        lappend output [list $f [expr {$gr * $vr - $gi * $vi}] [expr {$gr * $vi + $gi * $vr}]]
        lappend drain [list $f [expr {-$weight * 1e-9}] [expr {-$w * $drain_c * $weight}]]
    }
    return [list $node $output $drain]
}

test number-suffixes {spice scale suffixes} -body {
    lmap text {40f 2.85u 1meg 1m 3 1.5e-3k} {format %.6g [model_fit::number $text]}
} -result {4e-14 2.85e-06 1e+06 0.001 3 1.5}

test number-garbled {a word that is no number fails} -body {
    model_fit::number 4x0f
} -returnCodes error -match glob -result "not a number*"

test block-known {parameters of a known integrator come back} -body {
    lassign [block_tables 80e-9 3.5e-12 1.7e-9 45e-6 0.78e-9 0.8 20e-15] node output drain
    set block [model_fit::block $node $output 14e-6 0.8 1e3 2.5e6]
    list [near [dict get $block g] 45e-6 0.002] [near [dict get $block tau] 0.78e-9 0.01] \
        [near [dict get $block loss] 50e-9 0.01] [near [dict get $block cnode] 3.5e-12 0.002] \
        [near [dict get $block lead] 1.7e-9 0.01] [near [dict get $block vlim] [expr {14e-6 / 45e-6}] 0.002]
} -result {1 1 1 1 1 1}

test drain-known {capacitance of a unit drain} -body {
    lassign [block_tables 80e-9 3.5e-12 1.7e-9 45e-6 0.78e-9 1.0 20e-15] node output drain
    list [near [model_fit::drain $drain 1.0 2.5e6] 20e-15 0.002] [near [model_fit::drain $drain 0.5 2.5e6] 40e-15 0.002]
} -result {1 1}

test drain-sign {a drain table of the wrong sign fails} -body {
    model_fit::drain {{1e6 0 1e-9} {2e6 0 2e-9}} 1.0 1.5e6
} -returnCodes error -match glob -result "*not capacitive*"

test block-weight {the unit branch is the weighted one over its weight} -body {
    lassign [block_tables 80e-9 3.5e-12 1.7e-9 45e-6 0.78e-9 0.4 20e-15] node output drain
    set block [model_fit::block $node $output 14e-6 0.8 1e3 2.5e6]
    near [dict get $block g] 22.5e-6 0.002
} -result 1

test block-sign {a branch that sources where it should sink fails} -body {
    lassign [block_tables 80e-9 3.5e-12 1.7e-9 45e-6 0.78e-9 0.8 20e-15 -1.0] node output drain
    model_fit::block $node $output 14e-6 0.8 1e3 2.5e6
} -returnCodes error -match glob -result "*wrong sign*"

test block-lead {a branch that leads fails} -body {
    lassign [block_tables 80e-9 3.5e-12 1.7e-9 45e-6 -0.78e-9 0.8 20e-15] node output drain
    model_fit::block $node $output 14e-6 0.8 1e3 2.5e6
} -returnCodes error -match glob -result "*leads by*"

test block-gain {a node with gain in place of loss fails} -body {
    lassign [block_tables -80e-9 3.5e-12 1.7e-9 45e-6 0.78e-9 0.8 20e-15] node output drain
    model_fit::block $node $output 14e-6 0.8 1e3 2.5e6
} -returnCodes error -match glob -result "*not a loss*"

test block-grid {tables on different grids fail} -body {
    lassign [block_tables 80e-9 3.5e-12 1.7e-9 45e-6 0.78e-9 0.8 20e-15] node output drain
    model_fit::block $node [lrange $output 1 end] 14e-6 0.8 1e3 2.5e6
} -returnCodes error -match glob -result "*rows*"

test lead-known {time constant of a capacitor and its series resistor} -body {
    set rows {}
    foreach f {1e6 2e6 4e6} {
        set w [expr {2.0 * acos(-1) * $f}]
        lappend rows [list $f {*}[model_fit::divide [list 0.0 [expr {$w * 1.5e-12}]] [list 1.0 [expr {$w * 0.6e-9}]]]]
    }
    near [model_fit::lead $rows 2e6] 0.6e-9 1e-6
} -result 1

test lead-inductive {an admittance that is not capacitive fails} -body {
    model_fit::lead {{1e6 1e-6 -1e-5} {2e6 1e-6 -2e-5}} 1.5e6
} -returnCodes error -match glob -result "*not a lossy capacitor*"

test capacitances-known {ladder ratios from int3's node, less the source on a1} -body {
    set values [model_fit::capacitances 3.4e-12 0.15e-12 0.25e-12]
    set unit [expr {3.55e-12 / (3.1025 * 1.2)}]
    list [near [lindex $values 2] 3.55e-12 1e-9] [near [lindex $values 1] [expr {$unit * 1.1279 * 1.2}] 1e-9] \
        [near [lindex $values 0] [expr {$unit * 2.2072 * 0.8 - 0.25e-12}] 1e-9] \
        [near [lindex $values 4] [expr {$unit * 2.2072 * 1.2}] 1e-9]
} -result {1 1 1 1}

test error-sign {model above the ladder is a positive error, below a negative one} -body {
    list [format %.3f [model_fit::error_pct 2.55e6 2.5e6]] [format %.3f [model_fit::error_pct 2.5e6 2.55e6]]
} -result {2.000 -1.961}

test error-zero {a missing cutoff fails} -body {
    model_fit::error_pct 2.5e6 0
} -returnCodes error -match glob -result "*positive*"

test read-complex-missing {a missing table fails} -body {
    model_fit::read_complex [file join [temporaryDirectory] no_such_table.dat]
} -returnCodes error -match glob -result "missing data file*"

test read-complex-garbled {a garbled line fails} -body {
    set path [file join [temporaryDirectory] model_garbled.dat]
    complex_table $path {{1e3 1.0 0.5} {2e3 1.0 0.5e}}
    model_fit::read_complex $path
} -returnCodes error -match glob -result "unparsed line*"

test read-complex-nan {a value that is not a number fails} -body {
    set path [file join [temporaryDirectory] model_nan.dat]
    complex_table $path {{1e3 1.0 0.5} {2e3 1.0 nan}}
    model_fit::read_complex $path
} -returnCodes error -match glob -result "unparsed line*"

test read-complex-huge {a value beyond 1e300 fails} -body {
    set path [file join [temporaryDirectory] model_huge.dat]
    complex_table $path {{1e3 1.0 0.5} {2e3 1.0 1e305}}
    model_fit::read_complex $path
} -returnCodes error -match glob -result "*out of range*"

test read-complex-columns {a table of a real vector fails} -body {
    set path [file join [temporaryDirectory] model_real.dat]
    complex_table $path {{1e3 1.0} {2e3 1.0}}
    model_fit::read_complex $path
} -returnCodes error -match glob -result "*imaginary*"

foreach name {model_garbled.dat model_nan.dat model_huge.dat model_real.dat} {
    removeFile $name
}

set netlist {.subckt integ_l vdd vss ap an fingers=5 cw=40u cl=40u rl=1.67u
xc ap lead cap_cmim w={cw} l={cl}
xrl lead an vss rppd w=2u l={rl}
xpsdp hdp vbp vdd vdd sg13_lv_pmos w=1u l=2u
.ends integ_l
xint2 vdd vss a2p a2n integ_l fingers=5 cw=31.5u rl=2.85u
xint4 vdd vss a4p a4n integ_l
xw3p a3p vss cparasitic c=40f
xw3n a3n vss cparasitic c=40f
}

test instance-parameters {instance parameters over the subcircuit's defaults} -body {
    lassign [model_fit::instance $netlist xint2] cell parameters
    list $cell [dict get $parameters cw] [dict get $parameters cl] [dict get $parameters rl]
} -result {integ_l 31.5u 40u 2.85u}

test instance-later-defaults {a later definition of the subcircuit adds its defaults} -body {
    set drawn ".subckt integ_c3 vdd vss ap an\nx0 a b c d sg13_lv_nmos\n.ends\n"
    set schematic ".subckt integ_c3 vdd vss ap an fingers=4 cw=47.8u\n.ends\n"
    lassign [model_fit::instance "xint3 vdd vss a3p a3n integ_c3\n$drawn$schematic" xint3] cell parameters
    list $cell [dict get $parameters fingers]
} -result {integ_c3 4}

test instance-missing {a missing instance fails} -body {
    model_fit::instance $netlist xint3
} -returnCodes error -match glob -result "no instance*"

test cell-lines {the capacitor lines of a cell} -body {
    llength [model_fit::cell_lines $netlist integ_l {^(xc|xrl)}]
} -result 2

test wire-known {wire load on one node} -body {
    format %.6g [wire $netlist a3p]
} -result 4e-14

test wire-missing {a node with no wire load fails} -body {
    wire $netlist a2p
} -returnCodes error -match glob -result "no wire load*"

test source-missing {a fixture without the source capacitor fails} -body {
    source_capacitance "rsp inp src 500k\n"
} -returnCodes error -match glob -result "no source capacitance*"

test source-known {source capacitance on one side} -body {
    source_capacitance "csp inp 0 0.5p\ncsn inn 0 0.5p\n"
} -result 5e-13

test model-deck {the model deck carries the fitted card and writes its response} -body {
    set text [model_deck header.spice /run bt {g 4.5e-05 c3 3.6e-12}]
    list [regexp {\n\.model lpf_card lpf_model c3=3\.6e-12 g=4\.5e-05\n} $text] \
        [regexp {\nnmodel vdd vss inp inn outp outn test_en osc_out lpf_card\n} $text] \
        [regexp {wrdata /run/model_bt\.dat gain} $text]
} -result {1 1 1}

test block-decks {the block decks write a table of each kind at every setting} -body {
    set block [block_deck header.spice cells.spice /run {0.6 0.4 0.1} {1 integ_term {cw 31.3u} {{xc ap lead cap_cmim w={cw} l={cw}}}}]
    list [llength [regexp -all -inline {wrdata /run/block_\w+_(?:node|output|capacitor1)\.dat} $block]] \
        [llength [regexp -all -inline {wrdata /run/block_\w+_drain\.dat} $block]] \
        [llength [regexp -all -inline {\nalter vo2p ac=0\.5\nalter vo2n ac=-0\.5\n} $block]] \
        [llength [regexp -all -inline {\n\.include build/nodesets/integ_keep\.inc\n} $block]]
} -result {9 3 3 7}

proc rounded_path {names voltages} {
    set path {}
    foreach step [operating_path $names $voltages] {
        lappend path [list [format %.3g [lindex $step 0]] [lindex $step 1]]
    }
    return $path
}

test operating-path-known {from 1 V down through each setting in steps of at most 1.6 times} -body {
    rounded_path {bt dect wcdma} {0.6 0.4 0.1}
} -result {{1 {}} {0.775 {}} {0.6 bt} {0.4 dect} {0.252 {}} {0.159 {}} {0.1 wcdma}}

test operating-path-order {the settings in the other order give the same path} -body {
    rounded_path {wcdma dect bt} {0.1 0.4 0.6}
} -result {{1 {}} {0.775 {}} {0.6 bt} {0.4 dect} {0.252 {}} {0.159 {}} {0.1 wcdma}}

test operating-path-garbled {a control voltage that is not a positive number fails} -body {
    list [catch {operating_path {bt dect} {0.6 abc}} message] $message \
        [catch {operating_path {bt} {-0.2}} message] $message
} -result {1 {control voltage abc of dect is not positive} 1 {control voltage -0.2 of bt is not positive}}

cleanupTests
