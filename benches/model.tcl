# cutoff of lpf_model against the transistor ladder's at the three settings, with the model's
# parameters from the int3 block at the control voltages that the ladder's search found
source [file join [file dirname [info script]] model_fit.tcl]

set settings {bt dect wcdma}
set low_frequency 1e3

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_file {path} {
    if {![file exists $path]} {
        error "missing file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc run {directory name text} {
    set deck [file join $directory $name.sp]
    write_file $deck $text
    set log [file join $directory $name.log]
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        error "ngspice failed on $name.sp: $message (see $log)"
    }
    set output [read_file $log]
    if {[regexp -line {^.*(?:Error|error:|Fatal).*$} $output line]} {
        error "$name.sp: $line"
    }
    return $output
}

# transistor ladder: search, then the response at each control voltage found
proc ladder_deck {header netlist directory} {
    set text "model: transistor ladder at the control voltages of the three settings\n"
    append text ".include $header\n.include $netlist\n"
    append text ".include circuits/lpf.spice\n.include benches/fixture.inc\n"
    append text ".options method=gear reltol=1e-4\n.include benches/op.inc\n\n"
    append text ".csparam search_first=0\n"
    append text "* the model is compared at the control voltage found, so 1% of the setting is close enough\n"
    append text ".csparam search_tolerance=0.01\n"
    append text ".control\nset num_threads=1\n.endc\n.include benches/search.inc\n"
    append text ".control\nlet k = 0\nforeach name $::settings\n"
    append text "  let vsetting = const.found\[k\]\n"
    append text "  echo \"setting \$name vctrl = \$&vsetting\"\n"
    append text "  let const.ns_goal = vsetting\n.include benches/op_move.inc\n"
    append text "  alter vctl dc=vsetting\n  ac dec 100 10k 20meg\n"
    append text "  let gain = db(v(senp) - v(senn))\n"
    append text "  wrdata $directory/ladder_\{\$name\}.dat gain\n"
    append text "  let const.k = const.k + 1\nend\n.endc\n.end\n"
    return $text
}

proc instance_parameters {parameters} {
    set values {}
    dict for {key value} $parameters {
        lappend values $key=$value
    }
    return [join $values]
}

proc block_header {title header netlist} {
    set text "model: $title\n"
    append text ".include $header\n.include $netlist\n"
    append text ".options method=gear reltol=1e-4\n.include benches/op.inc\n\n"
    append text "vdd vdd 0 {vdd}\niref vdd iref 5u\nvctl vctl 0 0.5\nrctl vctl vctrl 1k\n"
    append text "xbias vdd 0 iref vctrl vref vcas vbb vbp vbpc vbpc_aux bias\n"
    append text "eneighbour hold 0 vref 0 1\n"
    return $text
}

# control voltages from the top of the range down to each setting's, in steps of at most 1.6
# times, each as {vctrl name} with the setting's name where it is measured. The block's
# operating points follow it, each kept as the nodesets of the next, because from a dead
# circuit Newton fails at ff_cold and the transient fallback leaves the servo without current
proc operating_path {names voltages} {
    set settings {}
    foreach name $names vctrl $voltages {
        if {![string is double -strict $vctrl] || $vctrl <= 0} {
            error "control voltage $vctrl of $name is not positive"
        }
        lappend settings [list $vctrl $name]
    }
    set from 1.0
    set path [list [list $from {}]]
    foreach setting [lsort -real -decreasing -index 0 $settings] {
        lassign $setting vctrl name
        set steps [expr {max(1, int(ceil(abs(log($vctrl / $from)) / log(1.6) - 1e-9)))}]
        for {set i 1} {$i < $steps} {incr i} {
            lappend path [list [expr {$from * pow($vctrl / $from, double($i) / $steps)}] {}]
        }
        lappend path [list $vctrl $name]
        set from $vctrl
    }
    return $path
}

# int3 at its ladder sizes on its own supply, with the bias block, its node held at vref by a
# dc servo and its drains by sources, and the capacitors of the other integrators, each with
# its lead resistor; the drains of int2 and int4 come from int3's own output branch
proc block_deck {header netlist directory voltages capacitors} {
    set text [block_header "int3 block and the integrating capacitors at the control voltages found" $header $netlist]
    append text "vdd3 vdd3 0 {vdd}\n"
    append text "x3 vdd3 0 ap an o1p o1n o2p o2n vbp vbpc vcas vbb vcas vbp integ_c3\n"
    append text "vo1p hold o1p 0\nvo1n hold o1n 0\nvo2p hold o2p 0\nvo2n hold o2n 0\n"
    append text "* bench-only dc servo, open at every ac frequency used\n"
    append text "lservop ap hold 1e15\nlservon an hold 1e15\n"
    append text "iinp 0 ap dc 0 ac 0.5\niinn 0 an dc 0 ac -0.5\n\n"
    foreach {index cell parameters lines} $capacitors {
        append text ".subckt capacitor_$index ap an vss [instance_parameters $parameters]\n"
        append text "[join $lines \n]\n.ends\n"
        append text "xcap$index cp$index cn$index 0 capacitor_$index\n"
        append text "vcp$index cp$index 0 dc 0 ac 0.5\nvcn$index cn$index 0 dc 0 ac -0.5\n"
    }
    append text ".include build/nodesets/integ_nodesets.inc\n"
    append text "\n.control\nset num_threads=1\n"
    foreach step [operating_path $::settings $voltages] {
        lassign $step vctrl name
        append text "alter vctl dc=$vctrl\nop\n.include build/nodesets/integ_keep.inc\nreset\n"
        if {$name eq ""} continue
        append text "alter vctl dc=$vctrl\nop\nlet supply = -i(vdd3)\n"
        append text "echo \"block $name supply = \$&supply\"\n"
        append text "ac dec 50 500 20meg\n"
        append text "let node = v(ap) - v(an)\nlet output = i(vo2p) - i(vo2n)\n"
        append text "wrdata $directory/block_${name}_node.dat node\n"
        append text "wrdata $directory/block_${name}_output.dat output\n"
        foreach {index cell parameters lines} $capacitors {
            append text "let capacitor = -i(vcp$index)\n"
            append text "wrdata $directory/block_${name}_capacitor$index.dat capacitor\n"
        }

        # drain admittance of int3's second output branch, the unit of the int2 and int4
        # branches that drain a3, with every other drive off until the next reset
        append text "alter iinp ac=0\nalter iinn ac=0\n"
        foreach {index cell parameters lines} $capacitors {
            append text "alter vcp$index ac=0\nalter vcn$index ac=0\n"
        }
        append text "alter vo2p ac=0.5\nalter vo2n ac=-0.5\nac dec 50 500 20meg\n"
        append text "let drain = i(vo2p) - i(vo2n)\n"
        append text "wrdata $directory/block_${name}_drain.dat drain\n"
    }
    append text ".endc\n.end\n"
    return $text
}

proc model_card {parameters} {
    set text ".model lpf_card lpf_model"
    foreach key [lsort [dict keys $parameters]] {
        append text " $key=[format %.6g [dict get $parameters $key]]"
    }
    return $text
}

# the model itself is loaded by the [spice] osdi entry of the configuration
proc model_deck {header directory name parameters} {
    set text "model: lpf_model in the ladder's fixture, $name setting\n"
    append text ".include $header\n"
    append text ".subckt lpf vdd vss inp inn outp outn vctrl iref test_en osc_out\n"
    append text "[model_card $parameters]\n"
    append text "nmodel vdd vss inp inn outp outn test_en osc_out lpf_card\n"
    append text "rvctrl vctrl vss 1meg\nriref iref vss 100k\n.ends\n"
    append text ".include benches/fixture.inc\n\n"
    append text ".control\nset num_threads=1\nac dec 100 10k 20meg\n"
    append text "let gain = db(v(senp) - v(senn))\n"
    append text "wrdata $directory/model_$name.dat gain\n.endc\n.end\n"
    return $text
}

proc response {path} {
    set rows [measure::read_table $path]
    return [list [measure::column $rows 0] [measure::column $rows 1]]
}

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# capacitance that a parasitic instance puts on a node to ground, from the top-level netlist
proc wire {top node} {
    set total 0.0
    set found 0
    foreach line [split $top \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 3] eq "cparasitic" && [lindex $words 1] eq $node} {
            if {![regexp {^c=(.+)$} [lindex $words 4] -> value]} {
                error "unparsed wire load: $line"
            }
            set total [expr {$total + [model_fit::number $value]}]
            incr found
        }
    }
    if {!$found} {
        error "no wire load on $node"
    }
    return $total
}

# the input source's capacitance on one side, from the fixture's ports
proc source_capacitance {fixture} {
    foreach line [split $fixture \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq "csp" && [lindex $words 1] eq "inp"} {
            return [model_fit::number [lindex $words 3]]
        }
    }
    error "no source capacitance csp on inp in the ports"
}

proc main {} {
    foreach variable {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($variable)]} {
            error "$variable is not set"
        }
    }
    set header $::env(SIGNOFF_HEADER)
    set netlist $::env(SIGNOFF_NETLIST)
    set directory [file normalize $::env(SIGNOFF_DIR)]
    set cells [read_file $netlist]
    set top [read_file circuits/lpf.spice]

    # the drawn int3 may come without its parameters, so the schematics follow the netlist
    set schematics ""
    foreach path [lsort [glob circuits/*.spice]] {
        append schematics [read_file $path] \n
    }
    set everything "$top\n$cells\n$schematics"

    # control voltages and cutoffs of the transistor ladder
    set output [run $directory ladder [ladder_deck $header $netlist $directory]]
    set voltages {}
    set cutoffs {}
    foreach name $::settings {
        if {![regexp "setting $name vctrl = (\\S+)" $output -> vctrl] || ![string is double -strict $vctrl]} {
            error "no control voltage found for the $name setting"
        }
        lappend voltages $vctrl
        lassign [response [file join $directory ladder_$name.dat]] freqs gains
        lappend cutoffs [measure::cutoff $freqs $gains]
    }

    # int3 block and the other integrators' capacitors with their leads
    set capacitors {}
    foreach index {1 2 4 5} {
        lassign [model_fit::instance $everything xint$index] cell parameters
        set lines [model_fit::cell_lines $cells $cell {^(xc|xrl)}]
        lappend capacitors $index $cell $parameters $lines
    }
    lassign [model_fit::instance $everything xint3] cell3 parameters3
    lassign [model_fit::instance $everything xint2] cell2 parameters2
    lassign [model_fit::instance $everything xint4] cell4 parameters4
    if {$cell2 ne "integ_l" || $cell4 ne "integ_l"} {
        error "int2 and int4 are $cell2 and $cell4, not integ_l"
    }
    foreach parameters [list $parameters2 $parameters3 $parameters4] {
        if {![dict exists $parameters fingers]} {
            error "an integrator has no fingers"
        }
    }
    set weight2 [expr {[model_fit::number [dict get $parameters2 fingers]] / 5.0}]
    set weight3 [expr {[model_fit::number [dict get $parameters3 fingers]] / 5.0}]
    set weight4 [expr {[model_fit::number [dict get $parameters4 fingers]] / 5.0}]
    set output [run $directory block [block_deck $header $netlist $directory $voltages $capacitors]]

    set source [expr {[source_capacitance [read_file benches/ports.inc]] / 2.0}]
    foreach name $::settings vctrl $voltages cutoff $cutoffs {
        if {![regexp "block $name supply = (\\S+)" $output -> supply] || ![string is double -strict $supply]} {
            error "no supply current of int3 in the block run for the $name setting"
        }

        # int3 draws its current in eight branches of its weight, four a side, besides the
        # booster loads, which are counted with them
        set current [expr {$supply / (8.0 * $weight3)}]
        set node [model_fit::read_complex [file join $directory block_${name}_node.dat]]
        set outputs [model_fit::read_complex [file join $directory block_${name}_output.dat]]
        set block [model_fit::block $node $outputs $current $weight3 $::low_frequency $cutoff]

        # the output branches of int2 and int4 that drain a3, and its wire load, are part of c3
        # in the ladder
        set drain [model_fit::read_complex [file join $directory block_${name}_drain.dat]]
        set cdrain [model_fit::drain $drain $weight3 $cutoff]
        set others [expr {($weight2 + $weight4) * $cdrain / 2.0 + [wire $top a3p] / 2.0}]
        set values [model_fit::capacitances [dict get $block cnode] $others $source]

        set parameters [dict create g [dict get $block g] loss [dict get $block loss] \
            tau [dict get $block tau] vlim [dict get $block vlim] lead3 [dict get $block lead]]
        foreach index {1 2 3 4 5} value $values {
            dict set parameters c$index $value
        }
        foreach index {1 2 4 5} {
            set admittance [model_fit::read_complex [file join $directory block_${name}_capacitor$index.dat]]
            dict set parameters lead$index [model_fit::lead $admittance $cutoff]
        }
        write_file [file join $directory model_$name.inc] "[model_card $parameters]\n"

        run $directory model_$name [model_deck $header $directory $name $parameters]
        lassign [response [file join $directory model_$name.dat]] freqs gains
        set model [measure::cutoff $freqs $gains]

        figure vctrl_${name}_v $vctrl
        figure fc_${name}_mhz [expr {$cutoff / 1e6}]
        figure fc_model_${name}_mhz [expr {$model / 1e6}]
        figure g_${name}_us [expr {[dict get $parameters g] * 1e6}]
        figure loss_${name}_ns [expr {[dict get $parameters loss] * 1e9}]
        figure tau_${name}_ns [expr {[dict get $parameters tau] * 1e9}]
        figure vlim_${name}_v [dict get $parameters vlim]
        figure cdrain_${name}_ff [expr {$cdrain * 1e15}]
        foreach index {1 2 3 4 5} {
            figure c${index}_${name}_pf [expr {[dict get $parameters c$index] * 1e12}]
            figure lead${index}_${name}_ns [expr {[dict get $parameters lead$index] * 1e9}]
        }
        figure err_${name}_pct [model_fit::error_pct $model $cutoff]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch main message]} {
        puts stderr "model: $message"
        exit 1
    }
}
