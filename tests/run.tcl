# runs every test file below tests/ and closes with one count line
package require tcltest
set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
foreach path [lsort [glob -directory $here *.test]] {
    set output [exec tclsh $path 2>@1]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "[file tail $path]: no summary line"
        incr failed
        continue
    }
    incr passed $pass
    incr failed [expr {$fail + $skip}]
}
# the counter's testbench has its own runner and count line
catch {exec tclsh [file join $here rtl run.tcl] 2>@1} output
puts $output
if {[regexp {(\d+) passed, (\d+) failed} $output -> pass fail]} {
    incr passed $pass
    incr failed $fail
} else {
    puts "rtl: no count line"
    incr failed
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
