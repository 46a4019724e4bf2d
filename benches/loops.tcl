# loop gain by tian's method at one break in each loop, with the whole ladder as the load
source [file join [file dirname [info script]] measure.tcl]

# each loop is cut at one net of one cell, whose listed devices move to the loop side of the
# cut; driver is the flattened name of the net, loop that of the new net on the devices' side
set loops {
    bias {cell bias    net vcas     devices {xmrl_1 xmrl_2 xmrl_3 xmrl_4 xmbl2_1 xmbl2_2 xmbl2_3 xmbl2_4 xmbl} driver xlpf.vcas loop xlpf.xbias.vcas_loop}
    step {cell bias    net step_out devices {xmvn} driver xlpf.xbias.step_out loop xlpf.xbias.step_out_loop}
    cmfb {cell cmfb_in net control  devices {xm9 xm21 xm10 xm22} driver xlpf.xcmfb.control loop xlpf.xcmfb.control_loop}
}
# the 2.5 mhz setting's control voltage is found by the deck's own search (benches/search.inc),
# which ends near it, so that end is run first
set ends {wcdma const.found[2] lo 0.1 hi 1.0}

# renames net to net_loop on the node list of each listed device line in one subcircuit
proc break_net {text cell net devices} {
    set inside 0
    set found {}
    set lines {}
    foreach line [split $text \n] {
        set words [split [string trim $line]]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside && [lindex $words 0] in $devices} {
            set nodes [lsearch -all -inline -not -glob [lrange $words 1 end] *=*]
            set count [expr {[llength $nodes] - 1}]
            set changed 0
            for {set i 1} {$i <= $count} {incr i} {
                if {[lindex $words $i] eq $net} {
                    lset words $i ${net}_loop
                    set changed 1
                }
            }
            if {!$changed} {
                error "device [lindex $words 0] of $cell has no node $net"
            }
            lappend found [lindex $words 0]
            set line [join $words " "]
        }
        lappend lines $line
    }
    foreach device $devices {
        if {$device ni $found} {
            error "no device $device in subcircuit $cell"
        }
    }
    return [join $lines \n]
}

proc deck {header netlist directory} {
    set text "loops: bias, step converter and input common-mode loop gains\n"
    append text ".include $header\n.include $netlist\n"
    append text ".include circuits/lpf.spice\n.include benches/fixture.inc\n"
    append text ".options method=gear reltol=1e-4\n.include benches/op.inc\n\n"
    foreach {name loop} $::loops {
        append text "vprobe_$name [dict get $loop loop] [dict get $loop driver] dc 0 ac 0\n"
        append text "iprobe_$name 0 [dict get $loop driver] dc 0 ac 0\n"
    }
    append text "\n.csparam search_first=2\n"
    append text "* the loop gains hardly move over 1% of the cutoff\n"
    append text ".csparam search_tolerance=0.01\n"
    append text ".control\nset num_threads=1\n.endc\n.include benches/search.inc\n"
    append text ".control\nlet vsetting = const.found\[2\]\necho \"vctrl_wcdma_v = \$&vsetting\"\n"
    # each end's operating point is kept as nodesets for its ac runs (benches/op_move.inc). The
    # reset that applies them undoes every alter, so the quiet input and vctrl are set after it.
    # The fixture's input pair carries the ac drive of the response benches. It is switched off,
    # since any unbalance would turn its differential response into common mode at the cut
    foreach {end vctrl} $::ends {
        append text "let const.ns_goal = $vctrl\n.include benches/op_move.inc\n"
        append text "alter iinp ac=0\nalter iinn ac=0\nalter vctl dc=const.ns_goal\n"
        foreach {name loop} $::loops {
            append text "alter vprobe_$name ac=1\nalter iprobe_$name ac=0\n"
            append text "ac dec 20 10 1g\n"
            append text "let driver = v([dict get $loop driver])\nlet load = v([dict get $loop loop])\n"
            append text "set voltage_run = \$curplot\n"
            append text "alter vprobe_$name ac=0\nalter iprobe_$name ac=1\n"
            append text "ac dec 20 10 1g\n"
            append text "let tv = -\{\$voltage_run\}.driver / \{\$voltage_run\}.load\n"
            append text "let ti = (1 + i(vprobe_$name)) / (-i(vprobe_$name))\n"
            append text "let loop = (tv * ti - 1) / (tv + ti + 2)\n"
            append text "let gain = db(loop)\nlet phase = 180 / pi * cph(loop)\n"
            append text "wrdata $directory/${name}_$end.dat gain phase\n"
            append text "alter vprobe_$name ac=0\nalter iprobe_$name ac=0\n"
        }
    }
    append text ".endc\n.end\n"
    return $text
}

# return ratio at the lowest frequency of the run, in db; a loop whose phase there is
# nearer 180 than 0 degrees feeds back positively, and its gain is no dc loop gain
proc dc_gain {freqs gains phases} {
    set lowest 0
    for {set i 1} {$i < [llength $freqs]} {incr i} {
        if {[lindex $freqs $i] < [lindex $freqs $lowest]} {
            set lowest $i
        }
    }
    set phase [lindex $phases $lowest]
    if {abs($phase - 360.0 * round($phase / 360.0)) > 90} {
        error "loop phase $phase deg at [lindex $freqs $lowest] Hz, not negative feedback"
    }
    return [lindex $gains $lowest]
}

proc main {} {
    foreach variable {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($variable)]} {
            error "$variable is not set"
        }
    }
    set directory $::env(SIGNOFF_DIR)
    set channel [open $::env(SIGNOFF_NETLIST)]
    set text [read $channel]
    close $channel
    foreach {name loop} $::loops {
        set text [break_net $text [dict get $loop cell] [dict get $loop net] [dict get $loop devices]]
    }
    set netlist [file join $directory cut.spice]
    set channel [open $netlist w]
    puts $channel $text
    close $channel
    set path [file join $directory loops.sp]
    set channel [open $path w]
    puts -nonewline $channel [deck $::env(SIGNOFF_HEADER) $netlist $directory]
    close $channel

    set log [file join $directory loops.log]
    if {[catch {exec ngspice -b $path > $log 2>@1} message]} {
        error "ngspice failed: $message (see $log)"
    }
    set channel [open $log]
    set output [read $channel]
    close $channel
    if {![regexp -line {^vctrl_wcdma_v = (\S+)$} $output -> setting] || ![string is double -strict $setting]} {
        error "no control voltage found for the 2.5 MHz setting (see $log)"
    }
    puts [format "vctrl_wcdma_v = %.4g" $setting]

    report $directory
}

# a figure that can't be taken is left unprinted, so its row fails as not measured
proc report {directory} {
    foreach {name loop} $::loops {
        foreach {end vctrl} $::ends {
            set rows [measure::read_table [file join $directory ${name}_$end.dat]]
            set freqs [measure::column $rows 0]
            set gains [measure::column $rows 1]
            set phases [measure::column $rows 3]
            if {[catch {measure::phase_margin $freqs $gains $phases} margin]} {
                puts stderr "${name}_pm_${end}_deg: $margin"
            } else {
                puts [format "%s_pm_%s_deg = %.4g" $name $end $margin]
            }
            if {$name ne "bias"} continue
            if {[catch {dc_gain $freqs $gains $phases} gain]} {
                puts stderr "bias_dc_${end}_db: $gain"
            } else {
                puts [format "bias_dc_%s_db = %.4g" $end $gain]
            }
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch main message]} {
        puts stderr "loops: $message"
        exit 1
    }
}
