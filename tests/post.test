package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]

# butterworth of some order on a log grid, an optional dip in db at half the cutoff, and an
# optional level in db over the whole band
proc write_response {path fc order {dip 0.0} {level 0.0}} {
    set channel [open $path w]
    for {set i 0} {$i <= 500} {incr i} {
        set f [expr {1e3 * pow(10.0, $i / 100.0)}]
        set gain [expr {$level - 10.0 * log10(1.0 + ($f / $fc) ** (2 * $order))}]
        set gain [expr {$gain - $dip * exp(-((log($f / (0.5 * $fc))) ** 2) / 0.01)}]
        puts $channel [format "%.8e %.8e" $f $gain]
    }
    close $channel
}

# levels in db of the four cases, in the bench's order
proc channel_folder {{levels {0.0 0.0 0.0 0.0}}} {
    set folder [file join [temporaryDirectory] channels_case]
    file delete -force $folder
    file mkdir $folder
    lassign $levels nominal high_load reversed both
    foreach {name fc} {bt 0.51e6 dect 0.87e6 wcdma 2.5e6} {
        write_response [file join $folder ch_${name}_2e-6_0.45.dat] $fc 2 0.0 $nominal
        write_response [file join $folder ch_${name}_2e-6_0.70.dat] $fc 2 0.5 $high_load
        write_response [file join $folder ch_${name}_-2e-6_0.45.dat] $fc 1 0.0 $reversed
        write_response [file join $folder ch_${name}_-2e-6_0.70.dat] $fc 2 0.0 $both
    }
    return $folder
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

test channels-worst {the worst ripple and the worst attenuation of the four cases} -body {
    set values [figures [exec tclsh [file join $root benches post.tcl] channels [channel_folder]]]
    # first order at 0.9 fc: 2.58 db; second order with a 0.5 db dip: 0.5 db plus 0.01 db; first order at 2 fc: 6.99 db
    list [expr {abs([dict get $values ripple_bt_db] - 2.58) < 0.05}] \
        [expr {abs([dict get $values att_wcdma_db] - 6.99) < 0.05}] \
        [expr {abs([dict get $values fc_dect_mhz] - 0.870) < 0.002}]
} -cleanup {
    file delete -force [file join [temporaryDirectory] channels_case]
} -result {1 1 1}

test channels-missing {a missing case fails the bench} -body {
    set folder [channel_folder]
    file delete [file join $folder ch_dect_-2e-6_0.70.dat]
    exec tclsh [file join $root benches post.tcl] channels $folder
} -cleanup {
    file delete -force [file join [temporaryDirectory] channels_case]
} -returnCodes error -match glob -result "*missing data file*"

test channels-dc-gain {the dc gain at 10 khz of the nominal case, and the lowest case where they spread} -body {
    set first [figures [exec tclsh [file join $root benches post.tcl] channels [channel_folder {-1.5 -1.6 -2.3 -1.9}]]]
    set second [figures [exec tclsh [file join $root benches post.tcl] channels [channel_folder {-1.5 -2.3 -1.6 -1.9}]]]
    # the first-order case sits 0.0017 db below its level at 10 khz on the 0.51 mhz setting
    list [format %.2f [dict get $first dcgain_bt_db]] [format %.2f [dict get $first dcgain_wcdma_db]] \
        [format %.2f [dict get $first dcgain_dect_low_db]] [format %.2f [dict get $second dcgain_bt_low_db]]
} -cleanup {
    file delete -force [file join [temporaryDirectory] channels_case]
} -result {-1.50 -1.50 -2.30 -2.30}

test channels-dc-gain-close {cases within 0.05 db of each other print no lowest case} -body {
    set values [figures [exec tclsh [file join $root benches post.tcl] channels [channel_folder {-0.40 -0.42 -0.44 -0.41}]]]
    list [format %.2f [dict get $values dcgain_dect_db]] [dict exists $values dcgain_dect_low_db]
} -cleanup {
    file delete -force [file join [temporaryDirectory] channels_case]
} -result {-0.40 0}

test channels-garbled {a case with a nan from a failed analysis fails the bench} -body {
    set folder [channel_folder]
    set channel [open [file join $folder ch_wcdma_2e-6_0.70.dat] a]
    puts $channel "2.1e7 nan"
    close $channel
    exec tclsh [file join $root benches post.tcl] channels $folder
} -cleanup {
    file delete -force [file join [temporaryDirectory] channels_case]
} -returnCodes error -match glob -result "*unparsed line*"

test channels-off-target {a setting whose cutoff missed its target fails} -body {
    set folder [channel_folder]
    write_response [file join $folder ch_bt_2e-6_0.45.dat] 0.55e6 2
    exec tclsh [file join $root benches post.tcl] channels $folder
} -cleanup {
    file delete -force [file join [temporaryDirectory] channels_case]
} -returnCodes error -match glob -result "*not within 1%*"

test tune-either-way {the ends are sorted by cutoff, whichever way the map runs} -body {
    set folder [file join [temporaryDirectory] tune_case]
    file delete -force $folder
    file mkdir $folder
    write_response [file join $folder tune_0.1.dat] 3.2e6 5
    write_response [file join $folder tune_1.0.dat] 0.4e6 5
    set values [figures [exec tclsh [file join $root benches post.tcl] tune $folder]]
    list [expr {abs([dict get $values fc_min_mhz] - 0.4) < 0.002}] \
        [expr {abs([dict get $values fc_max_mhz] - 3.2) < 0.02}]
} -cleanup {
    file delete -force [file join [temporaryDirectory] tune_case]
} -result {1 1}

test usage {an unknown bench name fails} -body {
    exec tclsh [file join $root benches post.tcl] nobench
} -returnCodes error -match glob -result "*usage*"

# start-up records: each case's operating point, and a record in which one signal settles
# to its target with a time constant from the end of the last ramp, every other signal
# sitting on its own. a1 sits 12 mV above vref, as with the fixture's common-mode current
set startup_timing {ramp_hi {10e-6 60e-6} test_mode {10e-6 60e-6} ramp_lo {10e-6 60e-6} iref_late {30e-6 80e-6}}
set startup_op {vref 0.5 a1 0.512 a2 0.5 a3 0.5 a4 0.5 a5 0.5 vcas 0.3 vbp 0.7 step_out 0.2}

proc startup_folder {taus {signal vcas} {op {}}} {
    set folder [file join [temporaryDirectory] startup_case]
    file delete -force $folder
    file mkdir $folder
    foreach {case timing} $::startup_timing tau $taus {
        lassign $timing start stop
        set values [dict merge $::startup_op $op]
        set channel [open [file join $folder startup_${case}_op.dat] w]
        puts $channel "start $start\nstop $stop"
        dict for {name value} $values {
            puts $channel "$name $value"
        }
        close $channel
        set channel [open [file join $folder startup_$case.dat] w]
        for {set i 0} {$i <= round($stop / 0.1e-6)} {incr i} {
            set t [expr {$i * 0.1e-6}]
            set row {}
            foreach name {a1 a2 a3 a4 a5 vcas vbp step_out} {
                set target [dict get $::startup_op [expr {$name in {a2 a3 a4 a5} ? "vref" : $name}]]
                if {$name eq $signal} {
                    set target [expr {$target - 0.5 * exp(-max(0.0, $t - $start) / $tau)}]
                }
                lappend row $t $target
            }
            puts $channel $row
        }
        close $channel
    }
    return $folder
}

proc post_startup {folder} {
    exec tclsh [file join $::root benches post.tcl] startup $folder 2>@1
}

test startup-worst {the slowest case sets the figure, whichever case it is} -body {
    set first [figures [post_startup [startup_folder {1e-6 1e-6 1e-6 2e-6}]]]
    set second [figures [post_startup [startup_folder {2e-6 1e-6 1e-6 1e-6}]]]
    # 2 us time constant, 0.5 v step, 10 mv band: 2 us times ln(50)
    list [format %.1f [dict get $first settle_us]] [format %.1f [dict get $first settle_ramp_hi_us]] \
        [format %.1f [dict get $second settle_us]] [format %.1f [dict get $second settle_iref_late_us]]
} -cleanup {
    file delete -force [file join [temporaryDirectory] startup_case]
} -result {7.8 3.9 7.8 3.9}

test startup-from-ramp {settling counts from the end of each case's own last ramp} -body {
    set values [figures [post_startup [startup_folder {1e-6 1e-6 1e-6 1e-6} step_out]]]
    list [format %.1f [dict get $values settle_iref_late_us]] [format %.1f [dict get $values settle_ramp_lo_us]]
} -cleanup {
    file delete -force [file join [temporaryDirectory] startup_case]
} -result {3.9 3.9}

test startup-dead {a record that never settles fails the 20 us row, and says so} -body {
    set output [post_startup [startup_folder {1e-6 1e-6 1e-3 1e-6} vbp]]
    list [dict get [figures $output] settle_us] [regexp {ramp_lo: vbp never settles} $output]
} -cleanup {
    file delete -force [file join [temporaryDirectory] startup_case]
} -result {50 1}

test startup-vref {a2 to a5 are held to vref, not to their own operating point} -body {
    set output [post_startup [startup_folder {1e-6 1e-6 1e-6 1e-6} vcas {a3 0.515}]]
    list [format %.1f [dict get [figures $output] settle_us]] [regexp {a3 never settles} $output]
} -cleanup {
    file delete -force [file join [temporaryDirectory] startup_case]
} -result {3.9 0}

test startup-off-vref {a node pair settled 15 mV from vref never settles} -body {
    set folder [startup_folder {1e-6 1e-6 1e-6 1e-6}]
    set path [file join $folder startup_test_mode_op.dat]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string map {"vref 0.5" "vref 0.485"} $text]
    close $channel
    set output [post_startup $folder]
    list [dict get [figures $output] settle_test_mode_us] [regexp {test_mode: a2 never settles} $output]
} -cleanup {
    file delete -force [file join [temporaryDirectory] startup_case]
} -result {50 1}

test startup-a1-own {a1 is held to its own operating point, 12 mV above vref} -body {
    format %.1f [dict get [figures [post_startup [startup_folder {1e-6 1e-6 1e-6 1e-6} a1]]] settle_us]
} -cleanup {
    file delete -force [file join [temporaryDirectory] startup_case]
} -result 3.9

test startup-missing {a missing record fails the bench} -body {
    set folder [startup_folder {1e-6 1e-6 1e-6 1e-6}]
    file delete [file join $folder startup_iref_late.dat]
    post_startup $folder
} -cleanup {
    file delete -force [file join [temporaryDirectory] startup_case]
} -returnCodes error -match glob -result "*missing data file*startup_iref_late.dat*"

test startup-missing-op {a missing operating point fails the bench} -body {
    set folder [startup_folder {1e-6 1e-6 1e-6 1e-6}]
    file delete [file join $folder startup_ramp_hi_op.dat]
    post_startup $folder
} -cleanup {
    file delete -force [file join [temporaryDirectory] startup_case]
} -returnCodes error -match glob -result "*missing data file*startup_ramp_hi_op.dat*"

test startup-garbled-op {an unparsed operating-point line fails the bench} -body {
    set folder [startup_folder {1e-6 1e-6 1e-6 1e-6}]
    set channel [open [file join $folder startup_ramp_lo_op.dat] a]
    puts $channel "vcas nan"
    close $channel
    post_startup $folder
} -cleanup {
    file delete -force [file join [temporaryDirectory] startup_case]
} -returnCodes error -match glob -result "*unparsed line*vcas nan*"

test startup-short {a record that stops before its end fails the bench} -body {
    set folder [startup_folder {1e-6 1e-6 1e-6 1e-6}]
    set path [file join $folder startup_ramp_lo.dat]
    set channel [open $path]
    set lines [lrange [split [string trim [read $channel]] \n] 0 400]
    close $channel
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    post_startup $folder
} -cleanup {
    file delete -force [file join [temporaryDirectory] startup_case]
} -returnCodes error -match glob -result "*ends at*short of*"

# a 2 v tone, and each case with an extra error of 0.5 v decaying with its own time constant after 50 us
proc recovery_folder {taus} {
    set folder [file join [temporaryDirectory] recovery_case]
    file delete -force $folder
    file mkdir $folder
    foreach case {reference vctrl_low vctrl_high overdrive test_mode} tau [concat 0 $taus] {
        set channel [open [file join $folder recovery_$case.dat] w]
        for {set i 0} {$i <= 1300} {incr i} {
            set t [expr {$i * 0.1e-6}]
            set value [expr {2.0 * sin(2 * acos(-1) * 500e3 * $t)}]
            if {$tau > 0 && $t >= 50e-6} {
                set value [expr {$value + 0.5 * exp(-($t - 50e-6) / $tau)}]
            }
            puts $channel [format "%.9e %.9e" $t $value]
        }
        close $channel
    }
    return $folder
}

test recovery-known {each case's recovery, 1% of a 2 v peak against a 0.5 v error: tau times ln(25)} -body {
    set values [figures [exec tclsh [file join $root benches post.tcl] recovery [recovery_folder {1e-6 2e-6 4e-6 8e-6}]]]
    lmap name {vctrl_low vctrl_high overdrive test_mode} {format %.1f [dict get $values recovery_${name}_us]}
} -cleanup {
    file delete -force [file join [temporaryDirectory] recovery_case]
} -result {3.2 6.4 12.8 25.7}

test recovery-missing {a missing case fails the bench} -body {
    set folder [recovery_folder {1e-6 1e-6 1e-6 1e-6}]
    file delete [file join $folder recovery_overdrive.dat]
    exec tclsh [file join $root benches post.tcl] recovery $folder
} -cleanup {
    file delete -force [file join [temporaryDirectory] recovery_case]
} -returnCodes error -match glob -result "*missing data file*"

test recovery-never {a case still off in the last fifth of its record fails} -body {
    exec tclsh [file join $root benches post.tcl] recovery [recovery_folder {1e-6 1e-6 1e-3 1e-6}]
} -cleanup {
    file delete -force [file join [temporaryDirectory] recovery_case]
} -returnCodes error -match glob -result "*no settling*"

# headroom records, vdsat 0.2 v: constant ratios but for the pmos cascodes' p sides (1.5 - 5 s),
# the upper cascodes' n sides (1.2 - 4 s at the 2.5 mhz setting, 1.2 - s elsewhere), the pmos
# sources (0.95, below saturation at vref) and the triode devices (0.5 - s)
proc headroom_folder {asked} {
    set folder [file join [temporaryDirectory] headroom_case]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder headroom_swing.dat] w]
    puts $channel [join [lmap value $asked {format "1.0 %g" $value}]]
    close $channel
    foreach setting {bt dect wcdma} {
        foreach stem {xpsd xpcd xnud xnbd xpld xnld xtdd xps2 xpc2 xnu2 xnb2 xpl2 xnl2 xtr2} {
            foreach side {p n} {
                set channel [open [file join $folder headroom_${setting}_$stem$side.dat] w]
                for {set i 0} {$i <= 60} {incr i} {
                    set s [expr {$i * 0.005}]
                    switch -glob -- $stem$side {
                        xpc?p {set ratio [expr {1.5 - 5.0 * $s}]}
                        xnu?n {set ratio [expr {1.2 - ($setting eq "wcdma" ? 4.0 : 1.0) * $s}]}
                        xps?? {set ratio 0.95}
                        xt??? {set ratio [expr {0.5 - $s}]}
                        default {set ratio 2.0}
                    }
                    puts $channel [format "%g %.9g %g 0.2" $s [expr {0.2 * $ratio}] $s]
                }
                close $channel
            }
        }
    }
    return $folder
}

test headroom-known {the largest offset that keeps every saturated device saturated, and the ratios there} -body {
    set values [figures [exec tclsh [file join $root benches post.tcl] headroom [headroom_folder {0 0 0}]]]
    lmap name {swing_bt_mv swing_wcdma_mv bt_diode_pmos_cascode_swing wcdma_branch_upper_cascode
        wcdma_branch_upper_cascode_swing wcdma_diode_pmos_cascode_swing dect_diode_pmos_source bt_branch_triode_swing} {
        format %.3f [dict get $values $name]
    }
} -cleanup {
    file delete -force [file join [temporaryDirectory] headroom_case]
} -result {100.000 50.000 1.000 1.200 1.000 1.250 0.950 0.400}

test headroom-asked {an offset asked for replaces the corner's own} -body {
    set values [figures [exec tclsh [file join $root benches post.tcl] headroom [headroom_folder {0 0 0.025}]]]
    lmap name {swing_wcdma_mv swing_used_wcdma_mv swing_used_dect_mv wcdma_diode_upper_cascode_swing wcdma_diode_pmos_cascode_swing} {
        format %.3f [dict get $values $name]
    }
} -cleanup {
    file delete -force [file join [temporaryDirectory] headroom_case]
} -result {50.000 25.000 100.000 1.100 1.375}

test headroom-missing {a missing device record fails the bench} -body {
    set folder [headroom_folder {0 0 0}]
    file delete [file join $folder headroom_dect_xnl2n.dat]
    exec tclsh [file join $root benches post.tcl] headroom $folder
} -cleanup {
    file delete -force [file join [temporaryDirectory] headroom_case]
} -returnCodes error -match glob -result "*missing data file*"

test headroom-garbled {a saturation voltage of zero, and an unparsed offset, fail the bench} -body {
    set folder [headroom_folder {0 0 0}]
    set channel [open [file join $folder headroom_bt_xnbdp.dat] a]
    puts $channel "0.305 0.4 0.305 0"
    close $channel
    set first [catch {exec tclsh [file join $root benches post.tcl] headroom $folder} message]
    set channel [open [file join [headroom_folder {0 0 0}] headroom_swing.dat] w]
    puts $channel "1.0 0 1.0 nan 1.0 0"
    close $channel
    set second [catch {exec tclsh [file join $root benches post.tcl] headroom [file join [temporaryDirectory] headroom_case]} other]
    list $first [string match "*not positive*" $message] $second [string match "*unparsed offsets*" $other]
} -cleanup {
    file delete -force [file join [temporaryDirectory] headroom_case]
} -result {1 1 1 1}

cleanupTests
