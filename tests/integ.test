package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# instance lines of a netlist, or of one subcircuit in it, continuations joined and comments dropped
proc instances {text {cell ""}} {
    set lines {}
    foreach line [split [string tolower $text] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set inside [expr {$cell eq ""}]
    set found [expr {$cell eq ""}]
    set result [dict create]
    foreach line $lines {
        set words [regexp -all -inline {\S+} [lindex [split $line \$] 0]]
        if {[lindex $words 0] eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
            set found [expr {$found || $inside}]
        } elseif {[lindex $words 0] eq ".ends"} {
            set inside [expr {$cell eq ""}]
        } elseif {$inside && [string index $line 0] eq "x"} {
            set nodes {}
            set parameters {}
            foreach word [lrange $words 1 end] {
                if {[string first = $word] >= 0} {
                    lappend parameters $word
                } else {
                    lappend nodes $word
                }
            }
            dict set result [lindex $words 0] [list [lrange $nodes 0 end-1] [lindex $nodes end] [lsort $parameters]]
        }
    }
    if {!$found} {error "no subcircuit $cell"}
    return $result
}

# every instance that drains into a3 in the ladder, wire loads aside, must stand in the integ
# bench under its own name, with its cell, its parameters and the a3 pair on the same ports
proc load_mismatches {bench_text lpf_text} {
    set bench [instances $bench_text]
    set mismatches {}
    dict for {name entry} [instances $lpf_text lpf] {
        lassign $entry nodes cell parameters
        if {$cell eq "cparasitic" || ("a3p" ni $nodes && "a3n" ni $nodes)} continue
        if {![dict exists $bench $name]} {
            lappend mismatches "$name missing"
            continue
        }
        lassign [dict get $bench $name] bench_nodes bench_cell bench_parameters
        if {$bench_cell ne $cell || $bench_parameters ne $parameters} {
            lappend mismatches "$name: $bench_cell $bench_parameters against $cell $parameters"
        }
        foreach node $nodes bench_node $bench_nodes {
            if {($node in {a3p a3n} || $bench_node in {a3p a3n}) && $node ne $bench_node} {
                lappend mismatches "$name: $bench_node on the port of $node"
            }
        }
    }
    return $mismatches
}

set bench_text [read_text [file join $root benches integ.sp]]
set lpf_text [read_text [file join $root circuits lpf.spice]]

test integ-loads-match {the bench's loaded int3 matches the ladder's instances on a3} -body {
    load_mismatches $bench_text $lpf_text
} -result {}

test integ-loads-fingers {a ladder with other fingers on int2 no longer matches} -body {
    regexp {xint2 [^\n]*integ_l fingers=(\d+)} $lpf_text -> count
    regsub {(xint2 [^\n]*integ_l )fingers=\d+} $lpf_text "\\1fingers=[expr {$count + 2}]" changed
    llength [load_mismatches $bench_text $changed]
} -result 1

test integ-loads-polarity {int4's first output pair crossed onto a3 no longer matches} -body {
    regsub {(xint4 vdd vss a4p a4n )a3p a3n} $lpf_text {\1a3n a3p} changed
    llength [load_mismatches $bench_text $changed]
} -result 2

test integ-loads-missing {a bench without int4's load fails} -body {
    regsub {\nxint4 [^\n]*} $bench_text {} changed
    load_mismatches $changed $lpf_text
} -result {{xint4 missing}}

test integ-loads-new {another block draining into a3 must stand in the bench too} -body {
    regsub {\n\.ends lpf} $lpf_text "\nxextra vdd vss a3p a3n vbp integ_term fingers=2\n.ends lpf" changed
    load_mismatches $bench_text $changed
} -result {{xextra missing}}

test integ-loads-no-ladder {a netlist without the top level fails} -body {
    load_mismatches $bench_text "* nothing\n.subckt other a b\n.ends other"
} -returnCodes error -result {no subcircuit lpf}

cleanupTests
