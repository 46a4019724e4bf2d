package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. benches counter.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
set build [file join $root build tests check]
file mkdir $build

# the check module in icarus alone, an ideal clock and oscillator around it
proc check_run {name args} {
    set image [file join $::build $name.vvp]
    set overrides {}
    foreach {parameter value} $args {
        lappend overrides -Pfc_counter_check_tb.$parameter=$value
    }
    exec iverilog -g2012 -Wall -Wno-timescale -s fc_counter_check_tb {*}$overrides -o $image \
        [file join $::root tests rtl fc_counter_check_tb.sv] \
        [file join $::root rtl fc_counter_check.sv] [file join $::root rtl fc_counter.sv] 2>@1
    return [check_result [exec vvp -N $image 2>@1]]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

test check-known {a steady oscillation at the 0.51 mhz setting passes with its code} -body {
    set result [check_run steady]
    list [near [dict get $result expected] 1237.16 0.01] [dict get $result failures] \
        [dict get $result edges] [expr {abs([dict get $result code] - 1237) <= 1}]
} -result {1 0 14 1}

test check-window {the expectation spans rising edges 6 to 14 and no others} -body {
    set result [check_run window SettlePeriod 4639.35 Period 3092.9 LatePeriod 1855.74]
    list [near [dict get $result expected] 1237.16 0.01] [dict get $result failures]
} -result {1 0}

test check-fast {a 2.5 mhz setting passes with its own code} -body {
    set result [check_run fast SettlePeriod 630.9 Period 630.9 LatePeriod 630.9 Stop 30000.0]
    list [near [dict get $result expected] 252.36 0.01] [dict get $result failures]
} -result {1 0}

test check-dead {a missing oscillation fails} -body {
    set result [check_run dead Oscillates 0]
    list [dict get $result edges] [dict get $result failures]
} -result {0 1}

test check-clock {a clock off 50 mhz fails, and so does its code} -body {
    dict get [check_run slow_clock ClockPeriod 21.0] failures
} -result 2

cleanupTests
