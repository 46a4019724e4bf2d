# frequency-response and spectrum figures from ngspice wrdata tables
namespace eval measure {}

# a number ngspice printed for a value it could compute; nan and inf come from failed analyses
proc measure::finite {word} {
    return [expr {[string is double -strict $word] && ![regexp -nocase {nan|inf} $word]}]
}

# wrdata writes x y pairs, one pair per saved vector
proc measure::read_table {path} {
    if {![file exists $path]} {
        error "missing data file $path"
    }
    set channel [open $path]
    set rows {}
    while {[gets $channel line] >= 0} {
        set line [string trim $line]
        if {$line eq ""} continue
        foreach word $line {
            if {![measure::finite $word]} {
                close $channel
                error "unparsed line in $path: $line"
            }
        }
        lappend rows $line
    }
    close $channel
    if {[llength $rows] < 2} {
        error "too few rows in $path"
    }
    return $rows
}

proc measure::column {rows index} {
    set values {}
    foreach row $rows {
        if {$index >= [llength $row]} {
            error "short row: $row"
        }
        lappend values [lindex $row $index]
    }
    return $values
}

# linear interpolation of y at x, on a rising x grid
proc measure::interpolate {xs ys x} {
    set count [llength $xs]
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        error "x = $x lies outside the data"
    }
    for {set i 1} {$i < $count} {incr i} {
        set x1 [lindex $xs $i]
        if {$x1 >= $x} {
            set x0 [lindex $xs [expr {$i - 1}]]
            set y0 [lindex $ys [expr {$i - 1}]]
            set y1 [lindex $ys $i]
            if {$x1 == $x0} {return $y1}
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
    return [lindex $ys end]
}

# -3 db point below the gain at the first frequency, first falling crossing
proc measure::cutoff {freqs gains} {
    set reference [expr {[lindex $gains 0] - 3.0}]
    set count [llength $freqs]
    for {set i 1} {$i < $count} {incr i} {
        set g0 [lindex $gains [expr {$i - 1}]]
        set g1 [lindex $gains $i]
        if {$g0 >= $reference && $g1 < $reference} {
            set f0 [lindex $freqs [expr {$i - 1}]]
            set f1 [lindex $freqs $i]
            set share [expr {($g0 - $reference) / ($g0 - $g1)}]
            return [expr {exp(log($f0) + $share * (log($f1) - log($f0)))}]
        }
    }
    error "the response never falls 3 db below its low-frequency gain"
}

# peak-to-peak gain between two frequencies, both ends included by interpolation
proc measure::ripple {freqs gains low high} {
    set top [measure::interpolate $freqs $gains $low]
    set bottom $top
    foreach value [list $low $high] {
        set gain [measure::interpolate $freqs $gains $value]
        set top [expr {max($top, $gain)}]
        set bottom [expr {min($bottom, $gain)}]
    }
    foreach f $freqs g $gains {
        if {$f > $low && $f < $high} {
            set top [expr {max($top, $g)}]
            set bottom [expr {min($bottom, $g)}]
        }
    }
    return [expr {$top - $bottom}]
}

# loss at a frequency below the gain at the first frequency
proc measure::attenuation {freqs gains frequency} {
    return [expr {[lindex $gains 0] - [measure::interpolate $freqs $gains $frequency]}]
}

# harmonic amplitudes by correlation over whole periods of a uniform record
proc measure::harmonic {times values frequency} {
    set count [llength $times]
    set step [expr {([lindex $times end] - [lindex $times 0]) / ($count - 1)}]
    set periods [expr {floor(($count - 1) * $step * $frequency + 1e-6)}]
    if {$periods < 1} {
        error "record shorter than one period of $frequency Hz"
    }
    set samples [expr {int(round($periods / ($frequency * $step)))}]
    set real 0.0
    set imaginary 0.0
    set start [lindex $times 0]
    for {set i 0} {$i < $samples} {incr i} {
        set phase [expr {2.0 * acos(-1) * $frequency * ([lindex $times $i] - $start)}]
        set value [lindex $values $i]
        set real [expr {$real + $value * cos($phase)}]
        set imaginary [expr {$imaginary + $value * sin($phase)}]
    }
    return [expr {2.0 * hypot($real, $imaginary) / $samples}]
}

proc measure::thd {times values frequency {harmonics 7}} {
    set fundamental [measure::harmonic $times $values $frequency]
    if {$fundamental <= 0} {
        error "no fundamental at $frequency Hz"
    }
    set power 0.0
    for {set k 2} {$k <= $harmonics} {incr k} {
        set amplitude [measure::harmonic $times $values [expr {$k * $frequency}]]
        set power [expr {$power + $amplitude * $amplitude}]
    }
    return [expr {sqrt($power) / $fundamental}]
}

# rms of a noise density (per root hertz) between two frequencies, trapezoids on the grid
proc measure::noise_rms {freqs densities low high} {
    set points [list $low [measure::interpolate $freqs $densities $low]]
    foreach f $freqs d $densities {
        if {$f > $low && $f < $high} {
            lappend points $f $d
        }
    }
    lappend points $high [measure::interpolate $freqs $densities $high]
    set total 0.0
    foreach {f0 d0} [lrange $points 0 end-2] {f1 d1} [lrange $points 2 end] {
        set total [expr {$total + 0.5 * ($d0 * $d0 + $d1 * $d1) * ($f1 - $f0)}]
    }
    return [expr {sqrt($total)}]
}

# the lowest of several figures and the highest of several
proc measure::worst_max {values} {
    if {[llength $values] == 0} {error "no values"}
    return [tcl::mathfunc::max {*}$values]
}

proc measure::worst_min {values} {
    if {[llength $values] == 0} {error "no values"}
    return [tcl::mathfunc::min {*}$values]
}

# one-point ascii raw file (ngspice 'write' with filetype=ascii) as a list of name and value;
# names may repeat, because ngspice gives some noise sources the same name
proc measure::read_raw_point {path} {
    if {![file exists $path]} {
        error "missing raw file $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set count ""
    set names {}
    set values {}
    set section header
    foreach line $lines {
        switch $section {
            header {
                if {[regexp {^No\. Points:\s*(\d+)} $line -> points] && $points != 1} {
                    error "$path holds $points points, not one"
                }
                regexp {^No\. Variables:\s*(\d+)} $line -> count
                if {$line eq "Variables:"} {set section variables}
            }
            variables {
                if {$line eq "Values:"} {
                    set section values
                } elseif {[regexp {^\s*\d+\s+(\S+)\s+\S+} $line -> name]} {
                    regsub {^[vi]\((.*)\)$} $name {\1} name
                    lappend names $name
                } else {
                    error "unparsed line in $path: $line"
                }
            }
            values {
                set line [string trim $line]
                if {$line eq ""} continue
                set value [lindex $line end]
                if {[llength $line] > 2 || ![measure::finite $value]} {
                    error "unparsed line in $path: $line"
                }
                lappend values $value
            }
        }
    }
    if {$count eq "" || [llength $names] != $count || [llength $values] != $count} {
        error "$path is incomplete: [llength $names] names and [llength $values] values of '$count'"
    }
    set result {}
    foreach name $names value $values {
        lappend result $name $value
    }
    return $result
}

# integrated output noise by device class, from the totals of a noise summary.
# a device's own line does not equal the sum of its source lines (_flicker, _idid, ...)
# for the kit's compiled mos models, so a device's sources are summed where it has any.
# an extracted cell's devices are numbered (x0, x1, ...), so gates, a dict of
# instance/device and gate net, classes those by the net on their gate
proc measure::noise_classes {totals {gates {}}} {
    set total ""
    set lines {}
    foreach {name value} $totals {
        if {$name eq "onoise_total"} {
            set total $value
        } elseif {[string match onoise_total_* $name]} {
            lappend lines [string range $name 13 end] $value
        }
    }
    if {$total eq ""} {
        error "no onoise_total in the noise summary"
    }
    set devices {}
    foreach {key value} $lines {
        dict set devices $key {}
    }
    set sources {}
    set own {}
    foreach {key value} $lines {
        set parts [split $key _]
        set parent ""
        for {set i 1} {$i < [llength $parts]} {incr i} {
            set prefix [join [lrange $parts 0 [expr {$i - 1}]] _]
            if {[dict exists $devices $prefix]} {
                set parent $prefix
                break
            }
        }
        if {$parent eq ""} {
            dict set own $key $value
        } else {
            dict lappend sources $parent [expr {$value * $value}]
        }
    }

    set classes [dict create pmos_source 0.0 triode 0.0 cascode 0.0 rest 0.0]
    dict for {key value} $own {
        if {[dict exists $sources $key]} {
            set power [tcl::mathop::+ {*}[dict get $sources $key]]
        } else {
            set power [expr {$value * $value}]
        }
        set class rest
        set path [split $key .]
        set at [lsearch -regexp $path {^x(int\d|out)$}]
        if {$at >= 0 && $at + 1 < [llength $path]} {
            set leaf [lindex $path [expr {$at + 1}]]
            set device [lindex $path $at]/$leaf
            if {[regexp {^x\d+$} $leaf]} {
                if {![dict exists $gates $device]} {
                    error "no gate net for the extracted device $device"
                }
                set gate [dict get $gates $device]
                if {$gate in {vbp vbp_n vbp_t vbp_cm}} {
                    set class pmos_source
                } elseif {$gate in {vbpc vcas vcas_n vcas_t vcas_cm} || [string match g* $gate]} {
                    set class cascode
                } elseif {$gate in {ap an}} {
                    set class triode
                }
            } elseif {[string match xps* $leaf]} {
                set class pmos_source
            } elseif {[regexp {^x(pc|nu|nl)} $leaf]} {
                set class cascode
            } elseif {[string match xt* $leaf]} {
                set class triode
            }
        }
        dict set classes $class [expr {[dict get $classes $class] + $power}]
    }
    set sum [tcl::mathop::+ {*}[dict values $classes]]
    if {$total <= 0 || abs(sqrt($sum) / $total - 1.0) > 0.02} {
        error "device noise adds up to [format %.4g [expr {sqrt($sum)}]], not to the total $total"
    }
    return [dict create total $total powers $classes]
}

# gate net of every numbered device of each instance of the top level, from the cell netlist
# (d g s b after the device name) and the top level's instance lines (cell name last before parameters)
proc measure::extracted_gates {cells top} {
    set gates_of {}
    set cell ""
    foreach line [split $cells \n] {
        set words [split [string tolower [string trim $line]]]
        if {[lindex $words 0] eq ".subckt"} {
            set cell [lindex $words 1]
        } elseif {[lindex $words 0] eq ".ends"} {
            set cell ""
        } elseif {$cell ne "" && [regexp {^x\d+$} [lindex $words 0]]} {
            dict set gates_of $cell [lindex $words 0] [lindex $words 2]
        }
    }
    set gates {}
    foreach line [split $top \n] {
        set words [lsearch -all -inline -not -glob [split [string tolower [string trim $line]]] *=*]
        set words [lsearch -all -inline -not -exact $words {}]
        set cell [lindex $words end]
        if {[string match x* [lindex $words 0]] && [dict exists $gates_of $cell]} {
            dict for {device gate} [dict get $gates_of $cell] {
                dict set gates [lindex $words 0]/$device $gate
            }
        }
    }
    return $gates
}

# time after start at which a record last leaves a band around its final value, or around
# a given target; the record must stay inside the band over its last fifth, or it has not settled
proc measure::settle_time {times values band start {target ""}} {
    set final [expr {$target eq "" ? [lindex $values end] : $target}]
    set stop [lindex $times end]
    set last $start
    foreach t $times v $values {
        if {$t >= $start && abs($v - $final) > $band} {
            set last $t
        }
    }
    if {$last > $stop - 0.2 * ($stop - $start)} {
        error "no settling within the record: last outside the band at $last s"
    }
    return [expr {$last - $start}]
}

# phase margin of a loop gain given in db and degrees over a rising frequency grid: the least
# angle between the loop gain and -1 at any crossing of 0 db, up or down. an opened loop with
# right-half-plane poles crosses more than once and its phase rises, and the angle to -1 is
# still the margin there; its closed-loop stability must be shown by a transient
proc measure::phase_margin {freqs gains phases} {
    if {[lindex $gains 0] <= 0} {
        error "loop gain below 0 db at the lowest frequency"
    }
    if {abs([lindex $phases 0]) > 90} {
        error "loop phase [lindex $phases 0] deg at the lowest frequency, not negative feedback"
    }
    set margins {}
    set count [llength $freqs]
    for {set i 1} {$i < $count} {incr i} {
        set g0 [lindex $gains [expr {$i - 1}]]
        set g1 [lindex $gains $i]
        if {($g0 > 0) != ($g1 > 0)} {
            set share [expr {double($g0) / ($g0 - $g1)}]
            set p0 [lindex $phases [expr {$i - 1}]]
            set p1 [lindex $phases $i]
            set phase [expr {$p0 + $share * ($p1 - $p0)}]
            set wrapped [expr {$phase - 360.0 * round($phase / 360.0)}]
            lappend margins [expr {180.0 - abs($wrapped)}]
        }
    }
    if {[llength $margins] == 0} {
        error "loop gain never falls below 0 db"
    }
    return [tcl::mathfunc::min {*}$margins]
}

# times at which a record rises through a level, interpolated between samples
proc measure::rising_crossings {times values {level 0.0}} {
    if {[llength $times] != [llength $values]} {
        error "[llength $times] times against [llength $values] values"
    }
    set crossings {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {$t1 <= $t0} {
            error "time does not rise at $t1"
        }
        if {$v0 < $level && $v1 >= $level} {
            lappend crossings [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $crossings
}

# frequency and half the peak-to-peak swing over the last periods of an oscillation;
# at least as many periods again must come before them, so a record that has not
# settled or stopped early fails, and the swing over the last periods must hold at 0.9 of
# the swing over those before them, so a ringing that dies away fails too
proc measure::swing {times values first last} {
    set top ""
    set bottom ""
    foreach t $times v $values {
        if {$t >= $first && $t <= $last} {
            if {$top eq "" || $v > $top} {set top $v}
            if {$bottom eq "" || $v < $bottom} {set bottom $v}
        }
    }
    return [expr {($top - $bottom) / 2.0}]
}

proc measure::oscillation {times values periods} {
    return [measure::oscillation_at [measure::rising_crossings $times $values] $times $values $periods]
}

# the same from the rising edges of a squared copy (a comparator's output), for a signal
# that may not cross zero
proc measure::oscillation_at {crossings times values periods} {
    set count [llength $crossings]
    if {$count < 2 * $periods + 1} {
        error "$count rising crossings, fewer than [expr {2 * $periods + 1}]"
    }
    set before [lindex $crossings end-[expr {2 * $periods}]]
    set first [lindex $crossings end-$periods]
    set last [lindex $crossings end]
    set amplitude [measure::swing $times $values $first $last]
    set earlier [measure::swing $times $values $before $first]
    if {$amplitude < 0.9 * $earlier} {
        error [format "the oscillation decays: %.3g over the last %d periods against %.3g before them" \
            $amplitude $periods $earlier]
    }
    return [dict create frequency [expr {$periods / ($last - $first)}] amplitude $amplitude]
}

# period of each rising edge against the one before it
proc measure::edge_periods {crossings} {
    set periods {}
    foreach t0 [lrange $crossings 0 end-1] t1 [lrange $crossings 1 end] {
        lappend periods [expr {$t1 - $t0}]
    }
    return $periods
}

# settled period, the mean of the last ones
proc measure::settled_period {periods counted} {
    if {$counted < 1 || [llength $periods] < $counted} {
        error "[llength $periods] periods, fewer than $counted"
    }
    return [expr {[tcl::mathop::+ {*}[lrange $periods end-[expr {$counted - 1}] end]] / double($counted)}]
}

# crossing from which every later period lies within a tolerance of the settled period
# (the mean of the last ones); at least as many settled periods again must follow the last
# period outside it, or the record has not settled
proc measure::settled_after {crossings counted tolerance} {
    set periods [measure::edge_periods $crossings]
    set count [llength $periods]
    if {$count < 2 * $counted} {
        error "$count periods, fewer than [expr {2 * $counted}]"
    }
    set settled [measure::settled_period $periods $counted]
    set last -1
    set index 0
    foreach p $periods {
        if {abs($p / $settled - 1.0) > $tolerance} {
            set last $index
        }
        incr index
    }
    if {$last >= $count - 2 * $counted} {
        error "period [expr {$last + 1}] of $count lies outside [expr {$tolerance * 100}]% of the settled period"
    }
    return [lindex $crossings [expr {$last + 1}]]
}

# fewest edges a counter must ignore so that each of the next periods it counts
# lies within a tolerance of the settled period (the mean of the last ones);
# periods[i] belongs to edge i + 2, and ignoring k edges counts edges k + 2 to k + 1 + counted
proc measure::settle_edges {periods counted tolerance} {
    set count [llength $periods]
    if {$count < 2 * $counted} {
        error "$count periods, fewer than [expr {2 * $counted}]"
    }
    set settled [measure::settled_period $periods $counted]
    for {set k 0} {$k + $counted <= $count - $counted} {incr k} {
        set worst 0.0
        foreach p [lrange $periods $k [expr {$k + $counted - 1}]] {
            set worst [expr {max($worst, abs($p / $settled - 1.0))}]
        }
        if {$worst <= $tolerance} {
            return $k
        }
    }
    error "no window of $counted periods lies within [expr {$tolerance * 100}]% of the settled period"
}
