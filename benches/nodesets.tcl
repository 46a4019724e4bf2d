# writes the nodeset files that let a bench start each operating point from the one before,
# for one of four fixtures:
#   lpf         every node inside xlpf, in nodesets.inc and keep.inc, parameters ns_*
#   integ       the nodes of the int3 fixture (xbias, x3 and the nodes between them), in
#               integ_nodesets.inc and integ_keep.inc, parameters nsi_*
#   integ_gain  the integ bench's fixture: one bias block, int3 alone (x3), and int3 loaded as
#               the ladder loads a3 (xint3 with xint2 and xint4), in integ_gain_nodesets.inc and
#               integ_gain_keep.inc, parameters nsg_*
#   headroom    the headroom bench's bias block and int3 (xbias, x3), in headroom_nodesets.inc
#               and headroom_keep.inc, parameters nsh_*
# the netlist part holds one parameter and one .nodeset for every node, switched on by its
# switch parameter; the control part copies the node voltages of the current op plot into
# those parameters and switches them on, and a reset then makes them the nodesets.
# a fixture with a seed also gets a seed file, which copies the nodes of the same blocks inside
# xlpf from an op plot of the whole filter, so that its first operating point starts from the
# ladder's own.
# the nodes are those of the schematic netlists in circuits/, from the fixture's instances down
# through every subcircuit defined there; kit cells are not entered
# usage: tclsh benches/nodesets.tcl OUTDIR FIXTURE [CIRCUITS], CIRCUITS the folder of the
# netlists (circuits)

proc read_netlist {path} {
    set lines {}
    set f [open $path]
    foreach line [split [read $f] \n] {
        set line [string tolower [string trim $line]]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {error "$path: continuation without a line"}
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $f
    return $lines
}

# subcircuits as name -> {ports body}, body a list of {instance nodes cell}
proc read_cells {paths} {
    set cells [dict create]
    foreach path $paths {
        set cell ""
        foreach line [read_netlist $path] {
            set words [regexp -all -inline {\S+} $line]
            switch -glob -- [lindex $words 0] {
                .subckt {
                    set cell [lindex $words 1]
                    set ports {}
                    foreach w [lrange $words 2 end] {
                        if {[string first = $w] < 0} {lappend ports $w}
                    }
                    dict set cells $cell [list $ports {}]
                }
                .ends {set cell ""}
                .* {}
                x* {
                    if {$cell eq ""} {error "$path: instance outside a subcircuit: $line"}
                    set terms {}
                    foreach w [lrange $words 1 end] {
                        if {[string first = $w] >= 0} break
                        lappend terms $w
                    }
                    if {[llength $terms] < 2} {error "$path: instance without nodes: $line"}
                    set body [lindex [dict get $cells $cell] 1]
                    lappend body [list [lindex $words 0] [lrange $terms 0 end-1] [lindex $terms end]]
                    dict set cells $cell [list [lindex [dict get $cells $cell] 0] $body]
                }
                default {error "$path: element other than a subcircuit instance: $line"}
            }
        }
    }
    return $cells
}

# nodes of a cell that are not its ports, with the path prefix, then those of its own subcells
proc inner_nodes {cells cell prefix} {
    lassign [dict get $cells $cell] ports body
    set nodes {}
    foreach element $body {
        foreach node [lindex $element 1] {
            if {$node in $ports || $node in {0 gnd} || "$prefix.$node" in $nodes} continue
            lappend nodes $prefix.$node
        }
    }
    foreach element $body {
        lassign $element instance terms sub
        if {[dict exists $cells $sub]} {
            lappend nodes {*}[inner_nodes $cells $sub $prefix.$instance]
        }
    }
    return $nodes
}

# fixture -> files, parameter prefix, switch, nodes between the instances, instances, and for
# a seeded fixture its seed file and the node or instance inside the whole filter that each of
# its nodes and instances stands for
set fixtures {
    lpf {nodesets.inc keep.inc ns nodeset_on {} {xlpf lpf}}
    integ {integ_nodesets.inc integ_keep.inc nsi nodeset_integ_on
        {iref vref vcas vbb vbp vbpc vbpc_aux ap an} {xbias bias x3 integ_c3}}
    integ_gain {integ_gain_nodesets.inc integ_gain_keep.inc nsg nodeset_gain_on
        {iref3 vref vcas vbb vbp vbpc vbpc_aux ap an a3p a3n}
        {xbias bias x3 integ_c3 xint3 integ_c3 xint2 integ_l xint4 integ_l}
        integ_gain_seed.inc {
            iref3 iref vref xlpf.vref vcas xlpf.vcas vbb xlpf.vbb vbp xlpf.vbp vbpc xlpf.vbpc
            vbpc_aux xlpf.vbpc_aux ap xlpf.a3p an xlpf.a3n a3p xlpf.a3p a3n xlpf.a3n
            xbias xlpf.xbias x3 xlpf.xint3 xint3 xlpf.xint3 xint2 xlpf.xint2 xint4 xlpf.xint4
        }}
    headroom {headroom_nodesets.inc headroom_keep.inc nsh nodeset_headroom_on
        {iref3 vref vcas vbb vbp vbpc vbpc_aux} {xbias bias x3 integ_c3}
        headroom_seed.inc {
            iref3 iref vref xlpf.vref vcas xlpf.vcas vbb xlpf.vbb vbp xlpf.vbp vbpc xlpf.vbpc
            vbpc_aux xlpf.vbpc_aux xbias xlpf.xbias x3 xlpf.xint3
        }}
}

# the node of the whole filter that a fixture node stands for: the node itself, or its
# instance's counterpart with the rest of the path
proc seed_node {seeds node} {
    if {[dict exists $seeds $node]} {
        return [dict get $seeds $node]
    }
    set dot [string first . $node]
    if {$dot > 0 && [dict exists $seeds [string range $node 0 $dot-1]]} {
        return [dict get $seeds [string range $node 0 $dot-1]][string range $node $dot end]
    }
    error "no node of the whole filter stands for $node"
}

proc write_sets {out folder fixture} {
    if {![dict exists $::fixtures $fixture]} {error "unknown fixture $fixture"}
    lassign [dict get $::fixtures $fixture] netlist_file keep_file prefix switch nodes instances seed_file seeds
    set cells [read_cells [lsort [glob -directory $folder *.spice]]]
    foreach {instance cell} $instances {
        if {![dict exists $cells $cell]} {error "no subcircuit $cell in $folder"}
        lappend nodes {*}[inner_nodes $cells $cell $instance]
    }
    if {![llength $nodes]} {error "no nodes found in fixture $fixture"}

    file mkdir $out
    set f [open [file join $out $netlist_file] w]
    puts $f "* generated by benches/nodesets.tcl from $folder/*.spice; do not edit"
    puts $f "* [llength $nodes] nodes of fixture $fixture, switched on by $switch after $keep_file and a reset"
    puts $f ".param $switch=0"
    set i 0
    foreach node $nodes {
        puts $f ".param ${prefix}_$i=0"
        incr i
    }
    puts $f ".if ($switch == 1)"
    set i 0
    foreach node $nodes {
        puts $f ".nodeset v($node)=\{${prefix}_$i\}"
        incr i
    }
    puts $f ".endif"
    close $f

    set f [open [file join $out $keep_file] w]
    puts $f "* generated by benches/nodesets.tcl from $folder/*.spice; do not edit"
    puts $f "* copies the node voltages of the current op plot into the nodeset parameters"
    set i 0
    foreach node $nodes {
        puts $f "let ns_v = v($node)"
        puts $f "alterparam ${prefix}_$i = \$&ns_v"
        incr i
    }
    puts $f "alterparam $switch = 1"
    close $f

    if {$seed_file ne ""} {
        set sources [lmap node $nodes {seed_node $seeds $node}]
        set f [open [file join $out $seed_file] w]
        puts $f "* generated by benches/nodesets.tcl from $folder/*.spice; do not edit"
        puts $f "* copies the node voltages of the whole filter in the current op plot into the nodeset parameters"
        set i 0
        foreach source $sources {
            puts $f "let ns_v = v($source)"
            puts $f "alterparam ${prefix}_$i = \$&ns_v"
            incr i
        }
        puts $f "alterparam $switch = 1"
        close $f
    }
    return [llength $nodes]
}

if {$argc < 2 || $argc > 3} {
    puts stderr "usage: tclsh benches/nodesets.tcl OUTDIR FIXTURE \[CIRCUITS\]"
    exit 2
}
lassign $argv out fixture folder
if {$folder eq ""} {set folder circuits}
puts "[write_sets $out $folder $fixture] nodes of fixture $fixture written to $out"
