package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches nodesets.tcl]

# a folder of netlists from name -> text, and the generator run on it
proc netlists {name files} {
    set folder [file join [temporaryDirectory] nodesets_$name]
    file delete -force $folder
    file mkdir $folder
    foreach {file text} $files {
        set channel [open [file join $folder $file] w]
        puts $channel $text
        close $channel
    }
    return $folder
}

proc generate {folder {fixture lpf} {file nodesets.inc}} {
    exec tclsh $::script [file join $folder out] $fixture $folder 2>@1
    set channel [open [file join $folder out $file]]
    set text [read $channel]
    close $channel
    set nodes {}
    foreach {-> node} [regexp -all -inline {\.nodeset v\(([^)]+)\)} $text] {
        lappend nodes $node
    }
    return $nodes
}

set top {* top
.subckt lpf vdd vss inp outp
xa vdd vss inp mid blk
xb vdd vss mid outp blk
xm outp tail vss vss sg13_lv_nmos w=1u l=1u
+ ng=1
.ends lpf}
set block {* block, with a kit cell that is not entered
.subckt blk vdd vss in out w=1u
x1 out in vss vss sg13_lv_nmos w={w} l=1u
x2 out bias vdd vdd sg13_lv_pmos w=2u l=1u
xr bias vss rppd w=1u l=10u
.ends blk}

test nodesets-known {the inner nodes of the top cell and of each own subcell, ports left out} -body {
    generate [netlists known [list top.spice $top blk.spice $block]]
} -result {xlpf.mid xlpf.tail xlpf.xa.bias xlpf.xb.bias}

test nodesets-keep {the control part copies each node into its own parameter} -body {
    set folder [netlists keep [list top.spice $top blk.spice $block]]
    generate $folder
    set channel [open [file join $folder out keep.inc]]
    set text [read $channel]
    close $channel
    list [regexp -all {let ns_v = v\(} $text] [regexp {let ns_v = v\(xlpf.xb.bias\)\nalterparam ns_3 = \$&ns_v} $text] \
        [regexp {alterparam nodeset_on = 1\s*$} $text]
} -result {4 1 1}

test nodesets-no-top {a folder without the top cell fails} -body {
    generate [netlists no_top [list blk.spice $block]]
} -returnCodes error -match glob -result {*no subcircuit lpf*}

test nodesets-garbled {an element that is not a subcircuit instance fails} -body {
    generate [netlists garbled [list top.spice "$top\nr1 a b 1k" blk.spice $block]]
} -returnCodes error -match glob -result {*element other than a subcircuit instance*}

test nodesets-empty {a folder without netlists fails} -body {
    generate [netlists empty {}]
} -returnCodes error -match glob -result {*no files matched*}

set bias {* bias
.subckt bias vdd vss iref vctrl vref vcas vbb vbp vbpc vbpc_aux
xm vref iref vss vss sg13_lv_nmos w=1u l=1u
xs vdd vss iref loop stage
.ends bias
.subckt stage vdd vss in out
xm out mid vss vss sg13_lv_nmos w=1u l=1u
xr mid in vss rppd w=1u l=10u
.ends stage}
set integ {* int3
.subckt integ_c3 vdd vss ap an o1p o1n o2p o2n vbp vbpc vcas vbb vcas_n vbp_n
xm ap vbp hdp vdd sg13_lv_pmos w=1u l=1u
.ends integ_c3}

test nodesets-integ {the int3 fixture: the nodes between its instances, then those inside each} -body {
    generate [netlists integ [list bias.spice $bias integ.spice $integ]] integ integ_nodesets.inc
} -result {iref vref vcas vbb vbp vbpc vbpc_aux ap an xbias.loop xbias.xs.mid x3.hdp}

test nodesets-integ-keep {the int3 fixture's control part uses its own parameters and switch} -body {
    set folder [netlists integ_keep [list bias.spice $bias integ.spice $integ]]
    generate $folder integ integ_nodesets.inc
    set channel [open [file join $folder out integ_keep.inc]]
    set text [read $channel]
    close $channel
    list [regexp -all {let ns_v = v\(} $text] [regexp {let ns_v = v\(x3.hdp\)\nalterparam nsi_11 = \$&ns_v} $text] \
        [regexp {alterparam nodeset_integ_on = 1\s*$} $text]
} -result {12 1 1}

test nodesets-integ-missing {the int3 fixture without int3 fails} -body {
    generate [netlists integ_missing [list bias.spice $bias]] integ integ_nodesets.inc
} -returnCodes error -match glob -result {*no subcircuit integ_c3*}

set ladder {* int2, int4
.subckt integ_l vdd vss ap an o1p o1n o2p o2n vbp vbpc vcas vbb fingers=5
xm o2p vbp h2p vdd sg13_lv_pmos w=1u l=1u
.ends integ_l}

test nodesets-integ-gain {the integ bench's fixture: both int3 copies and the two loads} -body {
    generate [netlists integ_gain [list bias.spice $bias integ.spice $integ ladder.spice $ladder]] integ_gain integ_gain_nodesets.inc
} -result {iref3 vref vcas vbb vbp vbpc vbpc_aux ap an a3p a3n xbias.loop xbias.xs.mid x3.hdp xint3.hdp xint2.h2p xint4.h2p}

test nodesets-integ-gain-seed {the seed reads each node's counterpart inside the whole filter} -body {
    set folder [netlists integ_gain_seed [list bias.spice $bias integ.spice $integ ladder.spice $ladder]]
    generate $folder integ_gain integ_gain_nodesets.inc
    set channel [open [file join $folder out integ_gain_seed.inc]]
    set text [read $channel]
    close $channel
    list [regexp -all {let ns_v = v\(} $text] [regexp {let ns_v = v\(iref\)\nalterparam nsg_0 = \$&ns_v} $text] \
        [regexp {let ns_v = v\(xlpf.a3n\)\nalterparam nsg_10 = \$&ns_v} $text] \
        [regexp {let ns_v = v\(xlpf.xbias.xs.mid\)\nalterparam nsg_12 = \$&ns_v} $text] \
        [regexp {let ns_v = v\(xlpf.xint3.hdp\)\nalterparam nsg_14 = \$&ns_v} $text] \
        [regexp {let ns_v = v\(xlpf.xint4.h2p\)\nalterparam nsg_16 = \$&ns_v} $text] \
        [regexp {alterparam nodeset_gain_on = 1\s*$} $text]
} -result {17 1 1 1 1 1 1}

test nodesets-integ-gain-missing {the integ bench's fixture without the ladder's integrator cell fails} -body {
    generate [netlists integ_gain_missing [list bias.spice $bias integ.spice $integ]] integ_gain integ_gain_nodesets.inc
} -returnCodes error -match glob -result {*no subcircuit integ_l*}

test nodesets-unknown {an unknown fixture fails} -body {
    generate [netlists unknown [list top.spice $top blk.spice $block]] nofixture
} -returnCodes error -match glob -result {*unknown fixture nofixture*}

foreach name {known keep no_top garbled empty integ integ_keep integ_missing integ_gain integ_gain_seed
        integ_gain_missing unknown} {
    file delete -force [file join [temporaryDirectory] nodesets_$name]
}
cleanupTests
