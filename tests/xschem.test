package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root xschem check.tcl]
set scratch [file join $root build tests xschem]

proc folder {name} {
    set path [file join $::scratch $name]
    file delete -force $path
    file mkdir $path
    return $path
}

# first-order response in db on a log grid
proc write_pole {path fc} {
    set channel [open $path w]
    for {set i 0} {$i <= 400} {incr i} {
        set f [expr {1e3 * pow(10.0, $i / 100.0)}]
        puts $channel [format "%.8e %.8e" $f [expr {-10.0 * log10(1.0 + ($f / $fc) ** 2)}]]
    }
    close $channel
}

test xschem-netlist {the testbench netlists with the lpf instance and its included netlist} -body {
    set body [netlist_schematic xschem/lpf_tb.sch [folder netlist]]
    set text [read_file $body]
    list [regexp -line {^\.include circuits/lpf\.spice$} $text] [regexp -line {^\.end$} $text] \
        [regexp -line {^Vlp outp 0 0\.55$} $text] [regexp -line {^Rsp inp src 500k} $text] \
        [regexp -line {^Icmp 0 inp 2u$} $text] [regexp -line {^Iinp 0 inp dc 0 ac 0\.5$} $text]
} -result {1 0 1 1 1 1}

test xschem-unknown-symbol {a testbench whose filter symbol is missing fails} -body {
    set directory [folder unknown]
    set text [string map {{C {lpf.sym}} {C {nokit_lpf.sym}}} [read_file xschem/lpf_tb.sch]]
    write_file [file join $directory broken_tb.sch] $text
    netlist_schematic [file join $directory broken_tb.sch] $directory
} -returnCodes error -match regexp -result {^(xschem failed|the netlist has no lpf instance)}

test xschem-cutoff {the -3 db point of a known pole} -body {
    set path [file join [folder pole] pole.dat]
    write_pole $path 0.6e6
    expr {abs([cutoff_of $path] / (0.6e6 * sqrt(pow(10.0, 0.3) - 1.0)) - 1.0) < 1e-3}
} -result 1

test xschem-cutoff-missing {a missing response fails} -body {
    cutoff_of [file join [folder missing] none.dat]
} -returnCodes error -match glob -result {missing data file*}

test xschem-difference {schematic over plain deck, in both orders} -body {
    list [format %.4f [difference_pct 1.001e6 1.0e6]] [format %.4f [difference_pct 1.0e6 1.001e6]]
} -result {0.1000 -0.0999}

file delete -force $scratch
cleanupTests
