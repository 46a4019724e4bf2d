package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. benches counter.tcl]

proc near {value expected tolerance} {
    return [expr {abs($value / $expected - 1.0) < $tolerance}]
}

set passing "fc_counter_check code 1237 expected 1236.620 period 3091.5500 clock 20.00000 edges 14 unknowns 0 failures 0"

test next-g-faster {a slow oscillation raises g in proportion} -body {
    near [next_g 10e-6 1e6 2e6] 20e-6 1e-9
} -result 1

test next-g-slower {a fast oscillation lowers g in proportion} -body {
    near [next_g 10e-6 2e6 1e6] 5e-6 1e-9
} -result 1

test next-g-dead {no oscillation fails} -body {
    next_g 10e-6 0 1e6
} -returnCodes error -match glob -result "*must be positive"

test result-known {a passing result line} -body {
    set result [check_result "ngspice banner\n$passing\nend_time = 5.1e-05\n"]
    list [dict get $result code] [dict get $result expected] [dict get $result edges] [dict get $result failures]
} -result {1237 1236.620 14 0}

test result-progress {a result line behind ngspice's progress output} -body {
    dict get [check_result " Reference value :  7.26132e-06\r$passing\n"] code
} -result 1237

test result-failures {failure lines and the count both come through} -body {
    set output "fc_counter_check FAIL done after 13 edges, before edge 14\n"
    append output "fc_counter_check FAIL code 1082, expected 1236.620\n"
    append output "fc_counter_check code 1082 expected 1236.620 period 3091.5500 clock 20.00000 edges 13 unknowns 0 failures 2\n"
    dict get [check_result $output] failures
} -result 2

test result-report-mismatch {a failure count without its reports fails} -body {
    check_result [string map {"failures 0" "failures 1"} $passing]
} -returnCodes error -match glob -result "*1 failures counted, 0 reported"

test result-missing {no result line fails} -body {
    check_result "ngspice banner\nend_time = 5.1e-05\n"
} -returnCodes error -match glob -result "no result line*"

test result-garbled {a result line with a field missing fails} -body {
    check_result [string map {"clock 20.00000 " ""} $passing]
} -returnCodes error -match glob -result "unparsed result*"

test result-unknown-code {a code printed as unknown fails} -body {
    check_result [string map {"code 1237" "code x"} $passing]
} -returnCodes error -match glob -result "unparsed result*"

test result-unknown-shown {a code shown as -1 comes through with its failure} -body {
    set output "fc_counter_check FAIL code -1, expected 1236.620\nfc_counter_check FAIL 3 unknown output samples\n"
    append output [string map {"code 1237" "code -1" "unknowns 0 failures 0" "unknowns 3 failures 2"} $passing]
    set result [check_result $output]
    list [dict get $result code] [dict get $result failures]
} -result {-1 2}

test result-twice {two result lines fail} -body {
    check_result "$passing\n$passing\n"
} -returnCodes error -match glob -result "more than one result line"

test search-deck {the search deck loads the model and sets g on its card} -body {
    set text [search_deck 2e-05 4e-05 1e-08 out.dat]
    list [regexp {\n\.model lpf_card lpf_model g=2e-05\n} $text] \
        [regexp "\npre_osdi [file normalize $::model_osdi]\n" $text] \
        [regexp {\ntran 1e-08 4e-05 0 1e-08\n} $text] \
        [regexp {\nwrdata out.dat level\n} $text]
} -result {1 1 1 1}

test check-deck {the check deck runs the compiled bench on clk and osc_in, in that order} -body {
    set text [check_deck 2e-05 5e-05 run/fc_counter_check.vvp]
    list [regexp {\nacheck \[clk osc_in\] \[test_en_d c10 } $text] \
        [regexp "sim_args=\\\[\"[file normalize run/fc_counter_check.vvp]\"\\\]" $text] \
        [regexp {\ntran 0.25n 5e-05 0 0.25n\n} $text]
} -result {1 1 1}

cleanupTests
