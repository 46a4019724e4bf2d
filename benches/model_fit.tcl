# parameters of lpf_model from ac runs of the int3 block, and the model's cutoff error
source [file join [file dirname [info script]] measure.tcl]
namespace eval model_fit {
    # ladder element values and node weights in unit branches, int1 to int5
    variable elements {2.2072 1.1279 3.1025 1.1279 2.2072}
    variable weights {0.8 1.2 1.2 1.2 1.2}
}

# a spice number with its scale suffix (40f, 2.85u, 1meg)
proc model_fit::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set text [string tolower [string trim $text]]
    if {![regexp {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)$} $text -> mantissa suffix]} {
        error "not a number: '$text'"
    }
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    foreach {unit scale} $scales {
        if {[string match $unit* $suffix]} {
            return [expr {$mantissa * $scale}]
        }
    }
    error "not a number: '$text'"
}

# a wrdata table of one complex vector: frequency, real part, imaginary part
proc model_fit::read_complex {path} {
    set rows [measure::read_table $path]
    set table {}
    foreach row $rows {
        if {[llength $row] != 3} {
            error "$path: expected frequency, real and imaginary part, got: $row"
        }
        foreach value $row {
            if {abs($value) > 1e300} {
                error "$path: value out of range in: $row"
            }
        }
        lappend table $row
    }
    return $table
}

proc model_fit::divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0} {
        error "division by a zero complex value"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

# complex quotient of two tables on the same grid, as frequency, real, imaginary rows
proc model_fit::quotient {numerator denominator} {
    if {[llength $numerator] != [llength $denominator]} {
        error "tables of [llength $numerator] and [llength $denominator] rows"
    }
    set rows {}
    foreach n $numerator d $denominator {
        if {[lindex $n 0] != [lindex $d 0]} {
            error "frequency grids differ at [lindex $n 0] Hz"
        }
        lappend rows [list [lindex $n 0] {*}[divide [lrange $n 1 2] [lrange $d 1 2]]]
    }
    return $rows
}

# real and imaginary part at a frequency, linear in frequency between grid points
proc model_fit::at {rows frequency} {
    set freqs {}
    set reals {}
    set imaginaries {}
    foreach row $rows {
        lassign $row f re im
        lappend freqs $f
        lappend reals $re
        lappend imaginaries $im
    }
    return [list [measure::interpolate $freqs $reals $frequency] [measure::interpolate $freqs $imaginaries $frequency]]
}

# parameters of one unit branch and of the int3 node from the block runs:
#   node     across voltage of a3 for a differential input current of 1 (wrdata of v(ap)-v(an))
#   output   differential output current of a branch of int3 into its held drains, same drive
#   current  bias current of one unit branch, weight the unit branches of that output branch
# returns g, loss, tau, the range vlim (the gate swing at which a unit branch's signal current
# would reach its bias current), the node's own capacitance across the pair (cnode) and the lead
# time constant of its capacitor
proc model_fit::block {node output current weight low cutoff} {
    set pi [expr {acos(-1)}]
    set omega [expr {2.0 * $pi * $cutoff}]
    if {$weight <= 0 || $low <= 0 || $cutoff <= $low || $current <= 0} {
        error "bad weight, current or frequencies: $weight, $current, $low, $cutoff"
    }
    set ones {}
    foreach row $node {
        lappend ones [list [lindex $row 0] 1.0 0.0]
    }

    # node admittance for a unit current, differential
    set admittance [quotient $ones $node]
    lassign [at $admittance $low] conductance -
    lassign [at $admittance $cutoff] real imaginary
    set cnode [expr {$imaginary / (2.0 * $omega)}]
    if {$cnode <= 0} {
        error "node admittance is not capacitive at $cutoff Hz"
    }
    if {$conductance <= 0} {
        error "node conductance [format %.4g $conductance] S is not a loss"
    }
    set lead [expr {($real - $conductance) / (2.0 * $omega * $omega * $cnode)}]
    if {$lead < 0} {
        error "capacitor has no lead at $cutoff Hz: [format %.4g $lead] s"
    }

    # transconductance of the weighted branch, its lag taken as a first-order pole
    lassign [at [quotient $output $node] $cutoff] gr gi
    if {$gr <= 0} {
        error "branch transconductance has the wrong sign: [format %.4g $gr] S"
    }
    set lag [expr {-atan2($gi, $gr)}]
    if {$lag < 0} {
        error "branch transconductance leads by [format %.4g [expr {-$lag * 180 / $pi}]] deg"
    }
    set tau [expr {tan($lag) / $omega}]
    set g [expr {hypot($gr, $gi) * sqrt(1.0 + ($omega * $tau) ** 2) / $weight}]

    # the shared stack of diode and cross device drains the node with twice the branch weight
    return [dict create g $g loss [expr {$conductance / (2.0 * $weight)}] tau $tau \
        vlim [expr {$current / $g}] cnode $cnode lead $lead]
}

# capacitance of one unit branch's drain to ground, from the differential current of a branch
# of the given weight whose drains are driven at -0.5 and +0.5 v (so the current is minus its
# admittance)
proc model_fit::drain {table weight frequency} {
    if {$weight <= 0} {
        error "bad weight $weight"
    }
    lassign [at $table $frequency] - imaginary
    set capacitance [expr {-$imaginary / (2.0 * acos(-1) * $frequency) / $weight}]
    if {$capacitance <= 0} {
        error "drain admittance is not capacitive at $frequency Hz"
    }
    return $capacitance
}

# lead time constant of a capacitor with its series resistor, from its admittance
proc model_fit::lead {admittance frequency} {
    lassign [at $admittance $frequency] real imaginary
    if {$imaginary <= 0 || $real < 0} {
        error "capacitor admittance [format %.4g $real]+j[format %.4g $imaginary] S is not a lossy capacitor"
    }
    return [expr {$real / ($imaginary * 2.0 * acos(-1) * $frequency)}]
}

# node capacitances across each pair from int3's, in the ratios of the ladder;
# others is the capacitance that the rest of the ladder adds to a3 across the pair, and
# source the one that the input source adds to a1, which lies outside the model
proc model_fit::capacitances {cnode others source} {
    variable elements
    variable weights
    set total [expr {$cnode + $others}]
    set reference [expr {[lindex $elements 2] * [lindex $weights 2]}]
    set values {}
    foreach e $elements w $weights {
        lappend values [expr {$total * $e * $w / $reference}]
    }
    lset values 0 [expr {[lindex $values 0] - $source}]
    if {[lindex $values 0] <= 0} {
        error "the source capacitance exceeds c1"
    }
    return $values
}

proc model_fit::error_pct {model ladder} {
    if {$ladder <= 0 || $model <= 0} {
        error "cutoffs must be positive: model $model, ladder $ladder"
    }
    return [expr {100.0 * ($model / $ladder - 1.0)}]
}

# instance parameters of a line of a netlist, with the defaults of its subcircuit; where the
# subcircuit is defined more than once, the later definitions add to and override the earlier
proc model_fit::instance {netlist name} {
    set cells {}
    set line ""
    foreach text [split $netlist \n] {
        set words [regexp -all -inline {\S+} [string tolower $text]]
        if {[lindex $words 0] eq ".subckt"} {
            set defaults {}
            foreach word [lrange $words 2 end] {
                if {[regexp {^([^=]+)=(.+)$} $word -> key value]} {
                    dict set defaults $key $value
                }
            }
            set cell [lindex $words 1]
            if {[dict exists $cells $cell]} {
                set defaults [dict merge [dict get $cells $cell] $defaults]
            }
            dict set cells $cell $defaults
        } elseif {[lindex $words 0] eq [string tolower $name]} {
            set line $words
        }
    }
    if {$line eq ""} {
        error "no instance $name"
    }
    set parameters {}
    set nodes {}
    foreach word [lrange $line 1 end] {
        if {[regexp {^([^=]+)=(.+)$} $word -> key value]} {
            dict set parameters $key $value
        } else {
            lappend nodes $word
        }
    }
    set cell [lindex $nodes end]
    if {![dict exists $cells $cell]} {
        error "no subcircuit $cell for $name"
    }
    return [list $cell [dict merge [dict get $cells $cell] $parameters]]
}

# lines of a subcircuit whose instance name matches a pattern
proc model_fit::cell_lines {netlist cell pattern} {
    set inside 0
    set lines {}
    foreach text [split $netlist \n] {
        set words [regexp -all -inline {\S+} [string tolower $text]]
        if {[lindex $words 0] eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
        } elseif {[lindex $words 0] eq ".ends"} {
            set inside 0
        } elseif {$inside && [regexp $pattern [lindex $words 0]]} {
            lappend lines [string trim $text]
        }
    }
    if {![llength $lines]} {
        error "no line matching $pattern in $cell"
    }
    return $lines
}
