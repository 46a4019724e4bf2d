package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]

# butterworth of some order on a log grid, an optional dip in db at half the cutoff
proc write_response {path fc order {dip 0.0}} {
    set channel [open $path w]
    for {set i 0} {$i <= 500} {incr i} {
        set f [expr {1e3 * pow(10.0, $i / 100.0)}]
        set gain [expr {-10.0 * log10(1.0 + ($f / $fc) ** (2 * $order))}]
        set gain [expr {$gain - $dip * exp(-((log($f / (0.5 * $fc))) ** 2) / 0.01)}]
        puts $channel [format "%.8e %.8e" $f $gain]
    }
    close $channel
}

proc channel_folder {} {
    set folder [file join [temporaryDirectory] channels_case]
    file delete -force $folder
    file mkdir $folder
    foreach {name fc} {bt 0.51e6 dect 0.87e6 wcdma 2.5e6} {
        write_response [file join $folder ch_${name}_2e-6_0.45.dat] $fc 2
        write_response [file join $folder ch_${name}_2e-6_0.70.dat] $fc 2 0.5
        write_response [file join $folder ch_${name}_-2e-6_0.45.dat] $fc 1
        write_response [file join $folder ch_${name}_-2e-6_0.70.dat] $fc 2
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

cleanupTests
