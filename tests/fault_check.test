package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] faults check.tcl]

set config {[[fault]]
patch = "tests/faults/a.patch"
fails = "spec:fc_max_tt"

[[fault]]
patch = "tests/faults/b.patch"
build = "make layout"
fails = "lvs"

[[spec]]
name = "fc_max_tt"
figure = "tune.fc_max_mhz"
min = 2.5
}

test entry-known {a fault's row and build} -body {
    fault_entry $config tests/faults/a.patch
} -result {fc_max_tt {}}

test entry-not-spec {a fault on another check is refused} -body {
    fault_entry $config tests/faults/b.patch
} -returnCodes error -result {the fault tests/faults/b.patch names no spec row}

test entry-missing {an unknown patch is refused} -body {
    fault_entry $config tests/faults/c.patch
} -returnCodes error -match glob -result {no *fault* with patch tests/faults/c.patch}

test bench-known {the bench comes from the row's figure} -body {
    row_bench [list $config] fc_max_tt
} -result tune

test caught-missed {a missed row is a catch} -body {
    caught "tune tt: fc_max_mhz=0.9\nrow fc_max_tt, missed on the schematic: 0.9 MHz (at least 2.5) at tt\n" fc_max_tt
} -result 1

test caught-met {a met row is no catch} -body {
    caught "row fc_max_tt, met on the schematic: 3.6 MHz (at least 2.5) at tt\n" fc_max_tt
} -result 0

test caught-other-row {a verdict on another row says nothing} -body {
    caught "row fc_max_tt_x, missed on the schematic: 0.9 MHz\n" fc_max_tt
} -returnCodes error -result {signoff sim printed no verdict on row fc_max_tt}

test caught-crash {a crash without a verdict fails} -body {
    caught "ngspice failed\n" fc_max_tt
} -returnCodes error -result {signoff sim printed no verdict on row fc_max_tt}

cleanupTests
