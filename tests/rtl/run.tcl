#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set build [file join $root build tests rtl]
file mkdir $build
set image [file join $build fc_counter_tb.vvp]

# compile
if {[catch {
    exec iverilog -g2012 -Wall -o $image \
        [file join $here fc_counter_tb.sv] \
        [file join $root rtl fc_counter.sv] 2>@1
} message]} {
    puts $message
    puts "0 passed, 1 failed"
    exit 1
}

# simulate
# vvp -N turns the testbench's $stop on a failure into exit code 1
set status [catch {exec vvp -N $image 2>@1} output]
set closing ""
foreach line [split $output "\n"] {
    if {[regexp {\$(stop|finish) called} $line]} {
        continue
    }
    if {[regexp {^([0-9]+) passed, ([0-9]+) failed$} $line -> passed failed]} {
        set closing $line
        continue
    }
    puts $line
}

if {$closing eq ""} {
    puts "FAIL  testbench printed no result"
    puts "0 passed, 1 failed"
    exit 1
}
puts $closing
if {$status != 0 || $failed > 0} {
    exit 1
}
exit 0
