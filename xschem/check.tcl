# cutoff of the xschem testbench's netlist against the plain deck around circuits/lpf.spice
source [file join [file dirname [info script]] .. benches measure.tcl]

set vctrl 0.5
set sweep "dec 100 1k 50meg"

proc require {variable} {
    if {![info exists ::env($variable)] || $::env($variable) eq ""} {
        error "$variable is not set"
    }
    return $::env($variable)
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# xschem can fail without a netlist where HOME has no .xschem folder. The netlist itself is
# checked too, so that a symbol netlisted as anything but the lpf instance fails
proc netlist_schematic {schematic directory} {
    file mkdir [file join [require HOME] .xschem]
    set rcfile [file join [require PDK_ROOT] ihp-sg13g2 libs.tech xschem xschemrc]
    set ::env(PDK) ihp-sg13g2
    set ::env(XSCHEM_USER_LIBRARY_PATH) [file normalize xschem]
    set name [file rootname [file tail $schematic]].spice
    set log [file join $directory xschem.log]
    if {[catch {exec xschem -n -s -q -x --rcfile $rcfile --tcl {set undo_type memory} \
            -o $directory -N $name $schematic > $log 2>@1} message]} {
        error "xschem failed, see $log: $message"
    }
    set path [file join $directory $name]
    if {![file exists $path]} {
        error "xschem wrote no netlist"
    }
    set text [read_file $path]
    if {![regexp -line {^xlpf vdd 0 inp inn outp outn vctrl iref test_en osc_out lpf$} $text]} {
        error "the netlist has no lpf instance"
    }
    if {![regexp -line {^\.include circuits/lpf\.spice$} $text]} {
        error "the netlist does not include circuits/lpf.spice"
    }
    # the deck around it has its own end
    regsub -all -line {^\.end$} $text {} text
    set body [file join $directory [file rootname $name]_body.spice]
    write_file $body $text
    return $body
}

proc deck {title circuit directory name} {
    set text "$title\n"
    append text ".include [require SIGNOFF_HEADER]\n.include [require SIGNOFF_NETLIST]\n"
    append text $circuit
    append text ".options method=gear reltol=1e-4\n.include benches/op.inc\n\n"
    append text ".control\nset num_threads=1\n"
    append text "let const.ns_goal = $::vctrl\n.include benches/op_move.inc\n"
    append text "alter vctl dc=$::vctrl\n"
    append text "ac $::sweep\n"
    append text "let gain = db(i(vlp) - i(vln))\n"
    append text "wrdata [file join $directory $name.dat] gain\n"
    append text ".endc\n.end\n"
    set path [file join $directory $name.sp]
    write_file $path $text
    return $path
}

proc cutoff_of {path} {
    set rows [measure::read_table $path]
    return [measure::cutoff [measure::column $rows 0] [measure::column $rows 1]]
}

proc simulate {path} {
    set log [file rootname $path].log
    if {[catch {exec ngspice -b $path > $log 2>@1} message]} {
        error "ngspice failed on [file tail $path]: $message"
    }
    return [cutoff_of [file rootname $path].dat]
}

proc difference_pct {drawn written} {
    return [expr {100.0 * ($drawn / $written - 1.0)}]
}

proc main {} {
    set directory [require SIGNOFF_DIR]
    set body [netlist_schematic xschem/lpf_tb.sch $directory]
    set schematic [deck "lpf testbench from xschem" ".include $body\n" $directory schematic]
    set plain [deck "lpf plain deck" ".include circuits/lpf.spice\n.include benches/fixture.inc\n" \
        $directory plain]
    set drawn [simulate $schematic]
    set written [simulate $plain]
    puts [format "fc_schematic_mhz = %.6g" [expr {$drawn / 1e6}]]
    puts [format "fc_plain_mhz = %.6g" [expr {$written / 1e6}]]
    puts [format "fc_diff_pct = %.4g" [difference_pct $drawn $written]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch main message]} {
        puts stderr $message
        exit 1
    }
}
