package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. benches reset.tcl]

set finish {rtl/fc_counter_reset.sv:82: $finish called at 4063400 (1ps)}

test reset-clean {a clean run gives zero unknowns} -body {
    reset_figures "samples = 2460\nunknowns = 0\n$finish\n"
} -result 0

test reset-counted {each reported unknown counts} -body {
    set output "unknown  asserted  instance 3  code xxxxxxxxxxx  done x\n"
    append output "unknown  after  instance 9  code 00000000000  done z\n"
    append output "samples = 2460\nunknowns = 2\n"
    reset_figures $output
} -result 2

test reset-report-mismatch {a count that disagrees with the reports fails} -body {
    reset_figures "unknown  during  instance 1  code x  done 0\nsamples = 10\nunknowns = 0\n"
} -returnCodes error -match glob -result "*0 unknowns counted, 1 reported"

test reset-missing {output without the unknown count fails} -body {
    reset_figures "samples = 2460\n$finish\n"
} -returnCodes error -match glob -result "*printed no unknowns"

test reset-empty {no output fails} -body {
    reset_figures ""
} -returnCodes error -match glob -result "*printed no samples"

test reset-no-samples {a run that sampled nothing fails} -body {
    reset_figures "samples = 0\nunknowns = 0\n"
} -returnCodes error -match glob -result "*took no samples"

test reset-garbled {an unknown line fails} -body {
    reset_figures "samples = 2460\nunknowns = 0\nERROR: vvp crashed\n"
} -returnCodes error -match glob -result "unparsed line*"

test reset-garbled-count {a count that is not a whole number fails} -body {
    reset_figures "samples = 2460\nunknowns = x\n"
} -returnCodes error -match glob -result "unparsed line*"

test reset-twice {a figure printed twice fails} -body {
    reset_figures "samples = 2460\nunknowns = 0\nunknowns = 0\n"
} -returnCodes error -match glob -result "*printed twice"

cleanupTests
