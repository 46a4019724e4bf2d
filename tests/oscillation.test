package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches measure.tcl]

# sine of a frequency whose amplitude grows to its final value with a time constant,
# 200 samples a period, optionally with the sign turned over
proc growing {frequency amplitude tau periods {sign 1.0}} {
    set times {}
    set values {}
    set step [expr {1.0 / ($frequency * 200.0)}]
    for {set i 0} {$i <= 200 * $periods} {incr i} {
        set t [expr {$i * $step}]
        lappend times $t
        lappend values [expr {$sign * $amplitude * (1.0 - exp(-$t / $tau)) * sin(2.0 * acos(-1) * $frequency * $t + 0.3)}]
    }
    return [list $times $values]
}

proc write_record {path times values} {
    set channel [open $path w]
    foreach t $times v $values {
        puts $channel [format "%.10e %.10e" $t $v]
    }
    close $channel
}

proc figures {output} {
    set result {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

test crossings-rising {only rising crossings, interpolated} -body {
    set crossings [measure::rising_crossings {0 1 2 3 4 5} {-1 1 3 -1 -3 1}]
    format "%.3f %.3f" {*}$crossings
} -result "0.500 4.750"

test crossings-level {crossings of a level other than zero} -body {
    measure::rising_crossings {0 1 2} {0.0 1.2 0.0} 0.6
} -result 0.5

test crossings-time {a record whose time does not rise fails} -body {
    measure::rising_crossings {0 2 1} {-1 1 -1}
} -returnCodes error -match glob -result "*does not rise*"

test oscillation-known {frequency and amplitude of a settled sine} -body {
    lassign [growing 1.585e6 0.05 0.5e-6 40] times values
    set result [measure::oscillation $times $values 16]
    list [format %.5f [expr {[dict get $result frequency] / 1.585e6}]] \
        [format %.3f [expr {[dict get $result amplitude] / 0.05}]]
} -result {1.00000 1.000}

test oscillation-sign {the sign of the record changes neither figure} -body {
    lassign [growing 3.2e5 0.08 2e-6 40 -1.0] times values
    set result [measure::oscillation $times $values 8]
    list [format %.5f [expr {[dict get $result frequency] / 3.2e5}]] \
        [format %.3f [expr {[dict get $result amplitude] / 0.08}]]
} -result {1.00000 1.000}

test oscillation-short {a record with too few periods fails} -body {
    lassign [growing 1.585e6 0.05 0.5e-6 20] times values
    measure::oscillation $times $values 16
} -returnCodes error -match glob -result "*fewer than 33*"

test oscillation-decays {a ringing that dies away fails, though it crosses zero throughout} -body {
    lassign [growing 3.2e5 0.08 2e-6 40] times values
    set decaying {}
    foreach t $times v $values {lappend decaying [expr {$v * exp(-$t / 30e-6)}]}
    measure::oscillation $times $decaying 8
} -returnCodes error -match glob -result "*decays*"

test oscillation-slow-decay {a swing that falls by 5% over the counted periods still passes} -body {
    lassign [growing 3.2e5 0.08 2e-6 40] times values
    set sagging {}
    foreach t $times v $values {lappend sagging [expr {$v * exp(-$t / 500e-6)}]}
    set result [measure::oscillation $times $sagging 8]
    format %.5f [expr {[dict get $result frequency] / 3.2e5}]
} -result 1.00000

test oscillation-flat {a record that never oscillates fails} -body {
    measure::oscillation {0 1 2 3} {0.1 0.1 0.1 0.1} 8
} -returnCodes error -match glob -result "*0 rising crossings*"

test edge-periods {periods between successive edges} -body {
    measure::edge_periods {1.0 3.0 6.0 7.5}
} -result {2.0 3.0 1.5}

test settle-known {the edges to ignore before eight periods lie within 0.5%} -body {
    # periods 10% long, then 1% long, then 0.4% long, then settled
    set periods [concat {1.1 1.1 1.1} {1.01 1.01} {1.004} [lrepeat 30 1.0]]
    measure::settle_edges $periods 8 0.005
} -result 5

test settle-late-slip {a slow period inside the window moves it on} -body {
    set periods [concat {1.0 1.0 1.0 1.02} [lrepeat 30 1.0]]
    measure::settle_edges $periods 8 0.005
} -result 4

test settle-never {an oscillation that drifts to the end fails} -body {
    set periods {}
    for {set i 0} {$i < 30} {incr i} {lappend periods [expr {1.0 + 0.01 * (30 - $i)}]}
    measure::settle_edges $periods 8 0.005
} -returnCodes error -match glob -result "*no window*"

test settle-short {too few periods fail} -body {
    measure::settle_edges [lrepeat 12 1.0] 8 0.005
} -returnCodes error -match glob -result "*fewer than 16*"

proc osc_folder {fc f500 fopen} {
    set folder [file join [temporaryDirectory] osc_case]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder osc_cutoff.dat] w]
    puts $channel [format " 0.00000000e+00  %.8e" $fc]
    close $channel
    lassign [growing $f500 0.040 0.5e-6 40] times values
    write_record [file join $folder osc_a2.dat] $times $values
    lassign [growing $fopen 0.090 0.5e-6 40] times values
    write_record [file join $folder osc_a2_open.dat] $times $values
    return $folder
}

test osc-known {error against 0.634 fc and amplitude, both source cases} -body {
    # 3% slow with the source, 2% fast with it open
    set folder [osc_folder 2.5e6 [expr {0.97 * 0.634 * 2.5e6}] [expr {1.02 * 0.634 * 2.5e6}]]
    set values [figures [exec tclsh [file join $root benches post.tcl] osc $folder]]
    list [format %.2f [dict get $values err_pct]] [format %.2f [dict get $values err_open_pct]] \
        [format %.1f [dict get $values amp_mv]] [format %.1f [dict get $values amp_open_mv]]
} -cleanup {
    file delete -force [file join [temporaryDirectory] osc_case]
} -result {-3.00 2.00 40.0 90.0}

test osc-missing {a missing open-source record fails the bench} -body {
    set folder [osc_folder 2.5e6 1.585e6 1.585e6]
    file delete [file join $folder osc_a2_open.dat]
    exec tclsh [file join $root benches post.tcl] osc $folder
} -cleanup {
    file delete -force [file join [temporaryDirectory] osc_case]
} -returnCodes error -match glob -result "*missing data file*"

test osc-garbled-cutoff {a garbled cutoff fails the bench} -body {
    set folder [osc_folder 2.5e6 1.585e6 1.585e6]
    set channel [open [file join $folder osc_cutoff.dat] w]
    puts $channel "0 2.5e6 7"
    close $channel
    exec tclsh [file join $root benches post.tcl] osc $folder
} -cleanup {
    file delete -force [file join [temporaryDirectory] osc_case]
} -returnCodes error -match glob -result "*unparsed cutoff*"

test osc-garbled {an unparsed line fails the bench} -body {
    set folder [osc_folder 2.5e6 1.585e6 1.585e6]
    set channel [open [file join $folder osc_a2.dat] a]
    puts $channel "1.0e-5 nan(ind)"
    close $channel
    exec tclsh [file join $root benches post.tcl] osc $folder
} -cleanup {
    file delete -force [file join [temporaryDirectory] osc_case]
} -returnCodes error -match glob -result "*unparsed line*"

test osc-no-cutoff {a search that found no cutoff fails the bench} -body {
    set folder [osc_folder -1 1.585e6 1.585e6]
    exec tclsh [file join $root benches post.tcl] osc $folder
} -cleanup {
    file delete -force [file join [temporaryDirectory] osc_case]
} -returnCodes error -match glob -result "*no cutoff*"

# the 0.51 mhz records of the osc_bt bench: a2 scaled by a decay factor over time and moved
# by an offset, and osc_out at 1.2 v, high while a2 lies above its own mean
proc osc_bt_folder {fc frequency tau_decay offset} {
    set folder [file join [temporaryDirectory] osc_bt_case]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder osc_cutoff.dat] w]
    puts $channel [format " 0.00000000e+00  %.8e" $fc]
    close $channel
    lassign [growing $frequency 0.080 2e-6 22] times values
    set scaled {}
    set squared {}
    foreach t $times v $values {
        lappend scaled [expr {$offset + $v * exp(-$t / $tau_decay)}]
        lappend squared [expr {$v >= 0.0 ? 1.2 : 0.0}]
    }
    write_record [file join $folder osc_a2.dat] $times $scaled
    write_record [file join $folder osc_out.dat] $times $squared
    write_record [file join $folder osc_vdd.dat] {0.0 1e-4} {1.2 1.2}
    return $folder
}

test osc-bt-known {error against 0.634 fc and amplitude, a2 off zero by more than its swing} -body {
    # 4% slow, settled, a2 centred at -0.1 v
    set folder [osc_bt_folder 0.51e6 [expr {0.96 * 0.634 * 0.51e6}] 1.0 -0.1]
    set values [figures [exec tclsh [file join $root benches post.tcl] osc_bt $folder]]
    list [format %.2f [dict get $values err_pct]] [format %.1f [dict get $values amp_mv]] \
        [format %.2f [dict get $values f_osc_khz]]
} -cleanup {
    file delete -force [file join [temporaryDirectory] osc_bt_case]
} -result {-4.00 80.0 310.41}

test osc-bt-dies {an oscillation that dies away prints no figure and fails the bench} -body {
    set folder [osc_bt_folder 0.51e6 [expr {0.634 * 0.51e6}] 20e-6 0.0]
    exec tclsh [file join $root benches post.tcl] osc_bt $folder
} -cleanup {
    file delete -force [file join [temporaryDirectory] osc_bt_case]
} -returnCodes error -match glob -result "*decays*"

test osc-bt-no-edges {a2 oscillating with osc_out stuck low gives no code and fails the bench} -body {
    set folder [osc_bt_folder 0.51e6 [expr {0.634 * 0.51e6}] 1.0 0.0]
    set times [measure::column [measure::read_table [file join $folder osc_out.dat]] 0]
    write_record [file join $folder osc_out.dat] $times [lrepeat [llength $times] 0.0]
    exec tclsh [file join $root benches post.tcl] osc_bt $folder
} -cleanup {
    file delete -force [file join [temporaryDirectory] osc_bt_case]
} -returnCodes error -match glob -result "*0 rising crossings*"

test osc-bt-missing {a missing record fails the bench} -body {
    set folder [osc_bt_folder 0.51e6 [expr {0.634 * 0.51e6}] 1.0 0.0]
    file delete [file join $folder osc_a2.dat]
    exec tclsh [file join $root benches post.tcl] osc_bt $folder
} -cleanup {
    file delete -force [file join [temporaryDirectory] osc_bt_case]
} -returnCodes error -match glob -result "*missing data file*"

test osc-bt-edges-missing {a missing osc_out record fails the bench} -body {
    set folder [osc_bt_folder 0.51e6 [expr {0.634 * 0.51e6}] 1.0 0.0]
    file delete [file join $folder osc_out.dat]
    exec tclsh [file join $root benches post.tcl] osc_bt $folder
} -cleanup {
    file delete -force [file join [temporaryDirectory] osc_bt_case]
} -returnCodes error -match glob -result "*missing data file*"

test osc-bt-supply-missing {a missing supply record fails the bench} -body {
    set folder [osc_bt_folder 0.51e6 [expr {0.634 * 0.51e6}] 1.0 0.0]
    file delete [file join $folder osc_vdd.dat]
    exec tclsh [file join $root benches post.tcl] osc_bt $folder
} -cleanup {
    file delete -force [file join [temporaryDirectory] osc_bt_case]
} -returnCodes error -match glob -result "*missing data file*"

# square wave at 1.2 v from a list of periods, 20 samples a period, high for 40% of each
proc settle_folder {periods} {
    set folder [file join [temporaryDirectory] settle_case]
    file delete -force $folder
    file mkdir $folder
    set times {}
    set values {}
    set start 1e-6
    foreach period $periods {
        for {set i 0} {$i < 20} {incr i} {
            lappend times [expr {$start + $i * $period / 20.0}]
            lappend values [expr {$i < 8 ? 1.2 : 0.0}]
        }
        set start [expr {$start + $period}]
    }
    write_record [file join $folder settle_osc_out.dat] [linsert $times 0 0.0] [linsert $values 0 0.0]
    write_record [file join $folder settle_vdd.dat] {0.0 1e-4} {1.2 1.2}
    return $folder
}

test settle-bench {the edge count and the deviation of one edge from a square wave} -body {
    # edges 2 to 5 end periods 3% long (edge 2 longer still), every later one settled at 3.1 us
    set periods [concat [lrepeat 4 3.193e-6] [lrepeat 28 3.1e-6]]
    set values [figures [exec tclsh [file join $root benches post.tcl] settle [settle_folder $periods]]]
    list [dict get $values settle_edges] [format %.2f [dict get $values period_03_dev_pct]] \
        [format %.3f [dict get $values period_settled_us]]
} -cleanup {
    file delete -force [file join [temporaryDirectory] settle_case]
} -result {4 3.00 3.100}

test settle-missing {a missing supply record fails the bench} -body {
    set folder [settle_folder [lrepeat 30 3.1e-6]]
    file delete [file join $folder settle_vdd.dat]
    exec tclsh [file join $root benches post.tcl] settle $folder
} -cleanup {
    file delete -force [file join [temporaryDirectory] settle_case]
} -returnCodes error -match glob -result "*missing data file*"

cleanupTests
