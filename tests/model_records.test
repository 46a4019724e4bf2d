package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. benches model_records.tcl]

# two tones at 1.0 and 1.1 mhz with products at 0.9 and 1.2 mhz, 20 samples a microsecond
proc tones {a1 a2 low high} {
    set times {}
    set values {}
    set pi [expr {acos(-1)}]
    for {set i 0} {$i <= 4000} {incr i} {
        set t [expr {$i * 50e-9}]
        lappend times $t
        lappend values [expr {$a1 * sin(2 * $pi * 1.0e6 * $t) + $a2 * sin(2 * $pi * 1.1e6 * $t) \
            + $low * sin(2 * $pi * 0.9e6 * $t) + $high * cos(2 * $pi * 1.2e6 * $t)}]
    }
    return [list $times $values]
}

test full-scale-known {1% thd between two amplitudes, log-log} -body {
    format %.4f [full_scale {{2 0.0025} {4 0.01} {8 0.04}}]
} -result 4.0000

test full-scale-between {a crossing between grid points follows the square law} -body {
    format %.3f [full_scale {{2 0.0025} {8 0.04}}]
} -result 4.000

test full-scale-order {the pairs may come in any order} -body {
    format %.3f [full_scale {{8 0.04} {2 0.0025}}]
} -result 4.000

test full-scale-none {thd that never reaches 1% fails} -body {
    full_scale {{2 0.001} {4 0.004}}
} -returnCodes error -match glob -result "*does not cross*"

test full-scale-garbled {a thd of zero fails} -body {
    full_scale {{2 0.0} {4 0.02}}
} -returnCodes error -match glob -result "*positive*"

test intermodulation-known {im3 and intercept of known tones} -body {
    lassign [tones 1.0 1.0 0.01 0.001] times values
    set result [intermodulation $times $values 1.0e6 1.1e6 2.0]
    list [format %.2f [dict get $result im3_dbc]] [format %.3f [dict get $result intercept]]
} -result {-40.00 20.000}

test intermodulation-upper {the larger product is taken when it lies above the tones} -body {
    lassign [tones 1.0 1.0 0.001 0.01] times values
    format %.2f [dict get [intermodulation $times $values 1.0e6 1.1e6 2.0] im3_dbc]
} -result -40.00

test intermodulation-smaller-tone {the products are taken against the smaller tone, either one} -body {
    lassign [tones 0.5 1.0 0.01 0.0] times values
    set first [dict get [intermodulation $times $values 1.0e6 1.1e6 2.0] im3_dbc]
    lassign [tones 1.0 0.5 0.01 0.0] times values
    set second [dict get [intermodulation $times $values 1.0e6 1.1e6 2.0] im3_dbc]
    list [format %.2f $first] [format %.2f $second]
} -result {-33.98 -33.98}

test intermodulation-short {a record shorter than a period fails} -body {
    lassign [tones 1.0 1.0 0.01 0.0] times values
    intermodulation [lrange $times 0 2] [lrange $values 0 2] 1.0e6 1.1e6 2.0
} -returnCodes error -match glob -result "*shorter than one period*"

test intermodulation-silent {a record without tones fails} -body {
    lassign [tones 0.0 0.0 0.0 0.0] times values
    intermodulation $times $values 1.0e6 1.1e6 2.0
} -returnCodes error -match glob -result "*no tones*"

test card-missing {a characterisation folder without a model card fails} -body {
    model_card [temporaryDirectory] wcdma
} -returnCodes error -match glob -result "expected one model_wcdma.inc*"

test card-garbled {a model card of another form fails} -body {
    set folder [file join [temporaryDirectory] model_card_garbled]
    file mkdir $folder
    write_file [file join $folder model_wcdma.inc] ".model lpf_card lpf_model g=\n"
    model_card $folder wcdma
} -returnCodes error -match glob -result "unparsed model card*"

test card-known {the card is read back as written} -body {
    set folder [file join [temporaryDirectory] model_card_known]
    file mkdir $folder
    write_file [file join $folder model_wcdma.inc] ".model lpf_card lpf_model c1=1.7e-12 g=4.6e-05\n"
    model_card $folder wcdma
} -result {.model lpf_card lpf_model c1=1.7e-12 g=4.6e-05}

file delete -force [file join [temporaryDirectory] model_card_garbled] [file join [temporaryDirectory] model_card_known]
cleanupTests
