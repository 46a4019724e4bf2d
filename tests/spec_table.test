package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] spec_table.tcl]

set config {[[spec]]
name = "ripple"
figure = "channels.ripple_db"
max = 1.5
about = "passband ripple"

[[spec]]
name = "range"
figure = "dr.dr_db"
min = 60
about = "dynamic range"
out_of_reach = [
  "attempt 1",
]

[[bench]]
name = "dr"
}
set table {| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| passband ripple | at most 1.5 | 1.2 | dB | tt | 1.0 | 1.2 | met on the schematic |
| dynamic range | at least 60 | 52 | dB | ss_hot | 52 | 53 | missed on the schematic |
}

test rows-known {names and about texts of the spec blocks} -body {
    spec_rows $config
} -result {ripple {passband ripple} range {dynamic range}}

test pending-held {an unmet row on the pending list is no miss} -body {
    misses $table [list $config] "lpf:spec:range  out of reach\nlpf:spec:run  tool: stops\n" lpf
} -result {}

test pending-missing {an unmet row off the pending list is a miss} -body {
    misses $table [list $config] "lpf:spec:run  tool: stops\n" lpf
} -result {{dynamic range: missed on the schematic}}

test other-config {a pending row of another configuration holds nothing here} -body {
    llength [misses $table [list $config] "integ:spec:range  out of reach\n" lpf]
} -result 1

test not-measured {a row without a figure is a miss} -body {
    set text [string map {"| 1.2 | dB | tt | 1.0 | 1.2 | met on the schematic |" "|  | dB |  |  |  | not measured |"} $table]
    misses $text [list $config] "lpf:spec:range  x\n" lpf
} -result {{passband ripple: not measured}}

test garbled-line {a table line with too few cells fails} -body {
    misses "$table| broken | line |\n" [list $config] "" lpf
} -returnCodes error -match glob -result {unparsed table line*}

test empty-table {a table without rows fails} -body {
    misses "| Row |\n|---|\n" [list $config] "" lpf
} -returnCodes error -result {the table has no rows}

test shared-about {a pending row whose about text is shared cannot be told apart} -body {
    misses $table [list "$config\n\[\[spec\]\]\nname = \"twin\"\nabout = \"dynamic range\"\n"] "lpf:spec:range x\n" lpf
} -returnCodes error -match glob -result {pending row range shares*}

test missing-file {a missing table fails} -body {
    read_text /nonexistent/table.md
} -returnCodes error -result {missing file /nonexistent/table.md}

cleanupTests
