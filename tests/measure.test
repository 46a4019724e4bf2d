package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. benches measure.tcl]

# first-order low-pass, gain in db, on a log grid
proc first_order {fc offset} {
    set freqs {}
    set gains {}
    for {set i 0} {$i <= 400} {incr i} {
        set f [expr {1e3 * pow(10.0, $i / 100.0)}]
        lappend freqs $f
        lappend gains [expr {$offset - 10.0 * log10(1.0 + ($f / $fc) ** 2)}]
    }
    return [list $freqs $gains]
}

proc near {value expected tolerance} {
    return [expr {abs($value / $expected - 1.0) < $tolerance}]
}

test cutoff-known {the -3 db point of a first-order response} -body {
    lassign [first_order 1e6 0.0] freqs gains
    near [measure::cutoff $freqs $gains] 1e6 0.005
} -result 1

test cutoff-offset {the cutoff is taken from the low-frequency gain, not from 0 db} -body {
    lassign [first_order 2.5e5 -12.0] freqs gains
    near [measure::cutoff $freqs $gains] 2.5e5 0.005
} -result 1

test cutoff-rising {a response that only rises has no cutoff} -body {
    lassign [first_order 1e6 0.0] freqs gains
    set rising {}
    foreach g $gains {lappend rising [expr {-$g}]}
    measure::cutoff $freqs $rising
} -returnCodes error -match glob -result "*never falls*"

test ripple-known {peak-to-peak gain inside the band only} -body {
    set freqs {1e3 1e4 2e4 3e4 4e4 5e4 1e5}
    set gains {0.0 0.0 0.4 -0.6 0.1 -5.0 -9.0}
    format %.3f [measure::ripple $freqs $gains 1e4 4e4]
} -result 1.000

test attenuation-known {loss at twice the cutoff of a first-order response} -body {
    lassign [first_order 1e6 -3.0] freqs gains
    format %.2f [measure::attenuation $freqs $gains 2e6]
} -result 6.99

test attenuation-outside {a frequency past the data fails} -body {
    lassign [first_order 1e6 0.0] freqs gains
    measure::attenuation $freqs $gains 1e8
} -returnCodes error -match glob -result "*outside the data*"

# 500 khz sine of amplitude 2 with a third harmonic of 1%, 400 samples a period
proc distorted {amplitude third} {
    set times {}
    set values {}
    for {set i 0} {$i <= 1600} {incr i} {
        set t [expr {$i * 5e-9}]
        lappend times $t
        set phase [expr {2.0 * acos(-1) * 500e3 * $t}]
        lappend values [expr {$amplitude * sin($phase) + $third * $amplitude * sin(3.0 * $phase)}]
    }
    return [list $times $values]
}

test harmonic-amplitude {the fundamental's peak amplitude} -body {
    lassign [distorted 2.0 0.01] times values
    format %.4f [measure::harmonic $times $values 500e3]
} -result 2.0000

test thd-known {one percent of third harmonic} -body {
    lassign [distorted 2.0 0.01] times values
    format %.4f [measure::thd $times $values 500e3]
} -result 0.0100

test thd-pure {a pure sine has no distortion} -body {
    lassign [distorted 1e-6 0.0] times values
    expr {[measure::thd $times $values 500e3] < 1e-6}
} -result 1

test noise-flat {a flat density integrates to density times root bandwidth} -body {
    set freqs {1e3 1e4 1e5 1e6 1e7}
    set densities {2e-12 2e-12 2e-12 2e-12 2e-12}
    near [measure::noise_rms $freqs $densities 1e4 1e6] [expr {2e-12 * sqrt(1e6 - 1e4)}] 1e-9
} -result 1

test noise-band {only the band counts} -body {
    set freqs {1e3 1e4 1e5 1e6 1e7}
    set densities {1e-9 0.0 0.0 0.0 1e-9}
    expr {[measure::noise_rms $freqs $densities 1e4 1e6] == 0.0}
} -result 1

test worst-both-orders {the worst is found whatever the order} -body {
    list [measure::worst_max {1.2 0.7}] [measure::worst_max {0.7 1.2}] \
        [measure::worst_min {41.0 39.5}] [measure::worst_min {39.5 41.0}]
} -result {1.2 1.2 39.5 39.5}

test read-missing {a missing file fails} -body {
    measure::read_table [file join [temporaryDirectory] no_such_file.dat]
} -returnCodes error -match glob -result "missing data file*"

test read-garbled {an unparsed line fails} -setup {
    set path [makeFile "1e3 0.0\n1e4 nan-ish\n" garbled.dat]
} -body {
    measure::read_table $path
} -cleanup {
    removeFile garbled.dat
} -returnCodes error -match glob -result "unparsed line*"

test read-not-finite {a nan or inf from a failed analysis fails} -setup {
    set nan [makeFile "1e3 0.0\n1e4 -nan\n" nan.dat]
    set inf [makeFile "1e3 0.0\n1e4 inf\n" inf.dat]
} -body {
    list [catch {measure::read_table $nan} message] [string match "unparsed line*" $message] \
        [catch {measure::read_table $inf} message] [string match "unparsed line*" $message]
} -cleanup {
    removeFile nan.dat
    removeFile inf.dat
} -result {1 1 1 1}

test read-short {a single row fails} -setup {
    set path [makeFile "1e3 0.0\n" short.dat]
} -body {
    measure::read_table $path
} -cleanup {
    removeFile short.dat
} -returnCodes error -match glob -result "too few rows*"

# one-point noise summary in ngspice's ascii raw form
proc noise_raw {file pairs} {
    set text "Title: * case\nPlotname: Integrated Noise\nFlags: real\nNo. Variables: [expr {[llength $pairs] / 2}]\nNo. Points: 1\nVariables:\n"
    set index 0
    foreach {name value} $pairs {
        append text "\t$index\tv($name)\tvoltage\n"
        incr index
    }
    append text "Values:\n"
    set prefix " 0"
    foreach {name value} $pairs {
        append text "$prefix\t$value\n"
        set prefix ""
    }
    return [makeFile $text $file]
}

proc shares {pairs} {
    set breakdown [measure::noise_classes [measure::read_raw_point [noise_raw noise.raw $pairs]]]
    set total [dict get $breakdown total]
    set result {}
    dict for {class power} [dict get $breakdown powers] {
        lappend result $class [format %.1f [expr {100.0 * $power / ($total * $total)}]]
    }
    return $result
}

# pmos source 5 (from sources 3 and 4, its own line is off), triode 2, cascode 1, bias 1 twice
set case_lines {
    onoise_total 5.656854
    onoise_total_n.xlpf.xint2.xpsdp.nsg13_lv_pmos 6.5
    onoise_total_n.xlpf.xint2.xpsdp.nsg13_lv_pmos_flicker 3
    onoise_total_n.xlpf.xint2.xpsdp.nsg13_lv_pmos_idid 4
    onoise_total_n.xlpf.xint3.xtddp.nsg13_lv_nmos 2
    onoise_total_n.xlpf.xint1.xnudp.nsg13_lv_nmos 1
    onoise_total_n.xlpf.xbias.xmref.nsg13_lv_nmos 1.3
    onoise_total_n.xlpf.xbias.xmref.nsg13_lv_nmos_flicker 1
    onoise_total_n.xlpf.xbias.xmref.nsg13_lv_nmos_flicker 1
}

test noise-classes-known {each device's sources summed by power, into its class} -body {
    shares $case_lines
} -cleanup {
    removeFile noise.raw
} -result {pmos_source 78.1 triode 12.5 cascode 3.1 rest 6.3}

test noise-classes-swapped {the class follows the device name, not the order or size} -body {
    shares {
        onoise_total 5.656854
        onoise_total_n.xlpf.xint3.xtddp.nsg13_lv_nmos 5
        onoise_total_n.xlpf.xint2.xpsdp.nsg13_lv_pmos 2
        onoise_total_n.xlpf.xbias.xmref.nsg13_lv_nmos 1.414214
        onoise_total_n.xlpf.xint1.xnudp.nsg13_lv_nmos 1
    }
} -cleanup {
    removeFile noise.raw
} -result {pmos_source 12.5 triode 78.1 cascode 3.1 rest 6.3}

test noise-classes-total {device lines that miss the total fail} -body {
    shares [lreplace $case_lines 1 1 4.0]
} -cleanup {
    removeFile noise.raw
} -returnCodes error -match glob -result "device noise adds up to*"

test noise-classes-no-total {a summary without onoise_total fails} -body {
    shares [lrange $case_lines 2 end]
} -cleanup {
    removeFile noise.raw
} -returnCodes error -match glob -result "no onoise_total*"

test raw-missing {a missing raw file fails} -body {
    measure::read_raw_point [file join [temporaryDirectory] no_such_file.raw]
} -returnCodes error -match glob -result "missing raw file*"

test raw-garbled {a garbled value fails} -setup {
    set path [noise_raw garbled.raw {onoise_total 1.0 onoise_total_a 0.5x}]
} -body {
    measure::read_raw_point $path
} -cleanup {
    removeFile garbled.raw
} -returnCodes error -match glob -result "unparsed line*"

test raw-not-finite {a nan value fails} -setup {
    set path [noise_raw nan.raw {onoise_total 1.0 onoise_total_a nan}]
} -body {
    measure::read_raw_point $path
} -cleanup {
    removeFile nan.raw
} -returnCodes error -match glob -result "unparsed line*"

test raw-short {a raw file with fewer values than variables fails} -setup {
    set path [makeFile "No. Variables: 2\nNo. Points: 1\nVariables:\n\t0\tv(a)\tvoltage\n\t1\tv(b)\tvoltage\nValues:\n 0\t1.0\n" short.raw]
} -body {
    measure::read_raw_point $path
} -cleanup {
    removeFile short.raw
} -returnCodes error -match glob -result "*incomplete*"

# first-order settling towards 1 v with a time constant tau, starting at t0
proc exponential {t0 tau {sign 1.0}} {
    set times {}
    set values {}
    for {set i 0} {$i <= 600} {incr i} {
        set t [expr {$i * 0.1e-6}]
        lappend times $t
        set x [expr {$t < $t0 ? 0.0 : 1.0 - exp(-($t - $t0) / $tau)}]
        lappend values [expr {1.0 - $sign + $sign * $x}]
    }
    return [list $times $values]
}

test settle-known {a 2 us time constant enters a 1% band 9.2 us after its start} -body {
    lassign [exponential 10e-6 2e-6] times values
    format %.1f [expr {1e6 * [measure::settle_time $times $values 0.01 10e-6]}]
} -result 9.2

test settle-falling {a record that settles from above gives the same time} -body {
    lassign [exponential 10e-6 2e-6 -1.0] times values
    format %.1f [expr {1e6 * [measure::settle_time $times $values 0.01 10e-6]}]
} -result 9.2

test settle-after-start {time counts from the given start, not from the record's} -body {
    lassign [exponential 4e-6 1e-6] times values
    format %.1f [expr {1e6 * [measure::settle_time $times $values 0.01 6e-6]}]
} -result 2.6

test settle-target {a record held off its target by a constant offset has not settled} -body {
    lassign [exponential 10e-6 2e-6] times values
    measure::settle_time $times [lmap value $values {expr {$value + 0.5}}] 0.01 10e-6 1.0
} -returnCodes error -match glob -result "no settling*"

test settle-never {a record still moving in its last fifth fails} -body {
    lassign [exponential 10e-6 20e-6] times values
    measure::settle_time $times $values 0.01 10e-6
} -returnCodes error -match glob -result "no settling*"

# rising edges whose first periods are given in us, then settled ones of 1 us
proc edges {first settled} {
    set t 0.0
    set crossings [list $t]
    foreach p [concat $first [lrepeat $settled 1.0]] {
        set t [expr {$t + $p * 1e-6}]
        lappend crossings $t
    }
    return $crossings
}

test settled-after-known {three long periods end 3.32 us into the record} -body {
    format %.2f [expr {1e6 * [measure::settled_after [edges {1.2 1.1 1.02} 30] 8 0.005]}]
} -result 3.32

test settled-after-short {short periods are outside the band as well} -body {
    format %.2f [expr {1e6 * [measure::settled_after [edges {0.8 0.9 0.98} 30] 8 0.005]}]
} -result 2.68

test settled-after-inside {periods inside the band from the start give the first edge} -body {
    format %.2f [expr {1e6 * [measure::settled_after [edges {1.004 0.997} 30] 8 0.005]}]
} -result 0.00

test settled-after-late {a period outside the band near the end has not settled} -body {
    measure::settled_after [edges [concat [lrepeat 20 1.0] 1.02] 10] 8 0.005
} -returnCodes error -match glob -result "period 21 of 31 lies outside*"

test settled-after-few {a record with fewer periods than two windows fails} -body {
    measure::settled_after [edges {} 10] 8 0.005
} -returnCodes error -match glob -result "10 periods, fewer than 16"

test settle-edges-known {three unsettled periods make three ignored edges} -body {
    measure::settle_edges [measure::edge_periods [edges {1.2 1.1 1.02} 30]] 8 0.005
} -result 3

test settle-edges-late-worst {the worst period last in a window} -body {
    measure::settle_edges [measure::edge_periods [edges {1.0 1.0 1.02} 30]] 8 0.005
} -result 3

test settle-edges-early-worst {the worst period first in a window} -body {
    measure::settle_edges [measure::edge_periods [edges {1.02 1.0 1.0} 30]] 8 0.005
} -result 1

test settle-edges-few {a record with fewer periods than two windows fails} -body {
    measure::settle_edges [measure::edge_periods [edges {} 12]] 8 0.005
} -returnCodes error -match glob -result "12 periods, fewer than 16"

test settled-period-known {the mean of the last periods only} -body {
    measure::settled_period {5.0 1.0 2.0 3.0} 3
} -result 2.0

test settled-period-few {fewer periods than the mean takes fails} -body {
    measure::settled_period {1.0 2.0} 3
} -returnCodes error -match glob -result "2 periods, fewer than 3"

# loop gain a0 / ((1 + s/p1)(1 + s/p2)) in db and degrees on a log grid
proc two_pole {a0 p1 p2} {
    set freqs {}
    set gains {}
    set phases {}
    for {set i 0} {$i <= 400} {incr i} {
        set f [expr {10.0 * pow(10.0, $i / 50.0)}]
        lappend freqs $f
        lappend gains [expr {20.0 * log10($a0) - 10.0 * log10(1.0 + ($f / $p1) ** 2) - 10.0 * log10(1.0 + ($f / $p2) ** 2)}]
        lappend phases [expr {-180.0 / acos(-1) * (atan($f / $p1) + atan($f / $p2))}]
    }
    return [list $freqs $gains $phases]
}

test margin-known {a 60 db loop with poles at 1 khz and 1 mhz crosses at 0.79 mhz with 52 deg of margin} -body {
    format %.0f [measure::phase_margin {*}[two_pole 1000.0 1e3 1e6]]
} -result 52

test margin-second-pole {the margin follows the second pole, not the first} -body {
    list [format %.0f [measure::phase_margin {*}[two_pole 1000.0 1e3 10e6]]] \
        [format %.0f [measure::phase_margin {*}[two_pole 1000.0 1e3 0.3e6]]]
} -result {84 31}

test margin-positive-feedback {a loop with 180 deg at the lowest frequency fails} -body {
    lassign [two_pole 1000.0 1e3 1e6] freqs gains phases
    set shifted {}
    foreach phase $phases {lappend shifted [expr {$phase + 180.0}]}
    measure::phase_margin $freqs $gains $shifted
} -returnCodes error -match glob -result "*not negative feedback*"

test margin-rising-phase {a phase that rises, as with a right-half-plane pole, is measured from -1 all the same} -body {
    lassign [two_pole 1000.0 1e3 1e6] freqs gains phases
    set mirrored {}
    foreach phase $phases {lappend mirrored [expr {-$phase}]}
    format %.0f [measure::phase_margin $freqs $gains $mirrored]
} -result 52

test margin-worst-crossing {the least margin of several crossings, in either order} -body {
    set freqs {10 100 1000 10000 100000}
    list [format %.0f [measure::phase_margin $freqs {20 -10 10 -10 -20} {0 -100 -120 -160 -170}]] \
        [format %.0f [measure::phase_margin $freqs {20 -10 10 -10 -20} {0 -150 -100 -90 -80}]]
} -result {40 55}

test margin-no-crossing {a loop gain that stays above 0 db fails} -body {
    measure::phase_margin {*}[two_pole 1e12 1e3 1e6]
} -returnCodes error -match glob -result "*never falls*"

test margin-low-gain {a loop gain under 0 db at the lowest frequency fails} -body {
    measure::phase_margin {*}[two_pole 0.5 1e3 1e6]
} -returnCodes error -match glob -result "*below 0 db*"

set extracted_cells {.subckt integ_c3 vdd vss ap an vbp vbpc vcas
X0 hdp vbp vdd vdd sg13_lv_pmos w=3.2u l=2u
X1 sdp an vss vss sg13_lv_nmos w=0.4u l=2u
X2 tdp vcas sdp vss sg13_lv_nmos w=2u l=1u
.ends integ_c3}
set top_level {.subckt lpf vdd vss
xint3 vdd vss a3p a3n a2p a2n vbp vbpc vcas integ_c3
xint2 vdd vss a2p a2n vbp vbpc vcas integ_l fingers=5 cw=31.5u
.ends lpf}

test gates-extracted {each numbered device of an instance gets its gate net} -body {
    measure::extracted_gates $extracted_cells $top_level
} -result {xint3/x0 vbp xint3/x1 an xint3/x2 vcas}

test noise-classes-extracted {numbered devices are classed by their gate net} -body {
    set gates [measure::extracted_gates $extracted_cells $top_level]
    set breakdown [measure::noise_classes {
        onoise_total 3.741657
        onoise_total_n.xlpf.xint3.x1.nsg13_lv_nmos 3
        onoise_total_n.xlpf.xint3.x0.nsg13_lv_pmos 2
        onoise_total_n.xlpf.xint3.x2.nsg13_lv_nmos 1
    } $gates]
    set total [dict get $breakdown total]
    lmap {class power} [dict get $breakdown powers] {format %.1f [expr {100.0 * $power / ($total * $total)}]}
} -result {28.6 64.3 7.1 0.0}

test noise-classes-unknown-device {a numbered device with no gate net fails} -body {
    measure::noise_classes {onoise_total 1.0 onoise_total_n.xlpf.xint3.x9.nsg13_lv_nmos 1.0} {}
} -returnCodes error -match glob -result "no gate net*"

cleanupTests
