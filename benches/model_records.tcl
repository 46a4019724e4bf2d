# long records on lpf_model, outside the sign-off run: thd against amplitude at 500 khz and a
# two-tone test, at the 2.5 mhz setting, with the parameters that a model bench run fitted there
# usage: tclsh benches/model_records.tcl thd|two_tone|oscillation CHARACTERISATION_FOLDER OUT_FOLDER
source [file join [file dirname [info script]] model_fit.tcl]

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# the model card that the model bench wrote for a setting, found below its run folder
proc model_card {folder setting} {
    set paths [glob -nocomplain -directory $folder -type f model_$setting.inc */model_$setting.inc */*/model_$setting.inc */*/*/model_$setting.inc]
    if {[llength $paths] != 1} {
        error "expected one model_$setting.inc below $folder, found [llength $paths]"
    }
    set card [string trim [read_file [lindex $paths 0]]]
    if {![regexp {^\.model lpf_card lpf_model( \S+=\S+)+$} $card]} {
        error "unparsed model card in [lindex $paths 0]"
    }
    return $card
}

# the model in the ladder's fixture at 1.2 v; lines go into the netlist, control into the
# control block, and test names the node that drives the model's test_en
proc deck {card lines control {test test_en}} {
    set osdi [file normalize build/model/lpf_model.osdi]
    if {![file exists $osdi]} {
        error "missing $osdi (make model)"
    }
    set text "model records: lpf_model in the ladder's fixture\n"
    append text ".control\npre_osdi $osdi\n.endc\n.param vdd=1.2\n"
    append text ".subckt lpf vdd vss inp inn outp outn vctrl iref test_en osc_out\n$card\n"
    append text "nmodel vdd vss inp inn outp outn $test osc_out lpf_card\n"
    append text "rvctrl vctrl vss 1meg\nriref iref vss 100k\n$lines.ends\n"
    append text ".include benches/fixture.inc\n"
    append text ".options method=gear reltol=1e-6 abstol=1e-15 vntol=1e-9\n"
    append text ".control\nset num_threads=1\n$control.endc\n.end\n"
    return $text
}

proc simulate {folder name text} {
    set path [file join $folder $name.sp]
    write_file $path $text
    if {[catch {exec ngspice -b $path > [file join $folder $name.log] 2>@1} message]} {
        error "ngspice failed on $path: $message"
    }
}

# a transient of the differential output current from start to stop, on a uniform grid
proc output {folder name step stop start} {
    set path [file join $folder $name.dat]
    set control "tran $step $stop $start $step\nlinearize v(senp) v(senn)\n"
    append control "let output = v(senp) - v(senn)\nwrdata $path output\n"
    return $control
}

proc record {folder name} {
    set rows [measure::read_table [file join $folder $name.dat]]
    return [list [measure::column $rows 0] [measure::column $rows 1]]
}

# input amplitude at which thd crosses 1%, log-log between the two amplitudes around it;
# measured is a list of amplitude and thd pairs in any order
proc full_scale {measured} {
    set sorted [lsort -real -index 0 $measured]
    foreach pair0 [lrange $sorted 0 end-1] pair1 [lrange $sorted 1 end] {
        lassign $pair0 a0 d0
        lassign $pair1 a1 d1
        if {$d0 <= 0 || $d1 <= 0} {
            error "thd must be positive: $d0, $d1"
        }
        if {$d0 < 0.01 && $d1 >= 0.01} {
            set share [expr {(log(0.01) - log($d0)) / (log($d1) - log($d0))}]
            return [expr {exp(log($a0) + $share * (log($a1) - log($a0)))}]
        }
    }
    error "thd does not cross 1% within the amplitudes run"
}

# tones at f1 and f2, the larger third-order product at 2 f1 - f2 or 2 f2 - f1 against the
# smaller tone, and the input intercept for tones of the given input amplitude
proc intermodulation {times values f1 f2 amplitude} {
    set tone1 [measure::harmonic $times $values $f1]
    set tone2 [measure::harmonic $times $values $f2]
    set low [measure::harmonic $times $values [expr {2.0 * $f1 - $f2}]]
    set high [measure::harmonic $times $values [expr {2.0 * $f2 - $f1}]]
    set product [expr {max($low, $high)}]
    set tone [expr {min($tone1, $tone2)}]
    if {$tone <= 0 || $product <= 0} {
        error "no tones or no products in the record"
    }
    return [dict create tone1 $tone1 tone2 $tone2 low $low high $high \
        im3_dbc [expr {20.0 * log10($product / $tone)}] intercept [expr {$amplitude * sqrt($tone / $product)}]]
}

# thd of the output over 200 periods of 500 khz, after 20 us, at rising input amplitudes
proc thd {card folder} {
    set frequency 500e3
    set measured {}
    foreach amplitude {2 4 6 8 10 12 14 16 20} {
        set name thd_$amplitude
        set control "alter @iinp\[sin\] = \[ 0 ${amplitude}u 500k \]\nalter @iinn\[sin\] = \[ 0 -${amplitude}u 500k \]\n"
        append control [output $folder $name 10n 420u 20u]
        simulate $folder $name [deck $card "" $control]
        lassign [record $folder $name] times values
        set distortion [measure::thd $times $values $frequency]
        set fundamental [measure::harmonic $times $values $frequency]
        puts [format "model thd_%su_pct = %.4g (output %.4g uA peak)" $amplitude [expr {100.0 * $distortion}] [expr {$fundamental * 1e6}]]
        lappend measured [list $amplitude $distortion]
    }
    puts [format "model full_scale_ua = %.4g (input peak at 1%% thd)" [full_scale $measured]]
}

# two tones of equal amplitude at 1.0 and 1.1 mhz, third-order products at 0.9 and 1.2 mhz,
# 200 us after 20 us, a whole number of periods of all four
proc two_tone {card folder} {
    foreach amplitude {1 2 4 6 8} {
        set name two_tone_$amplitude
        set tones "itonep1 inp vss sin(0 -${amplitude}u 1.0meg)\nitonen1 inn vss sin(0 ${amplitude}u 1.0meg)\n"
        append tones "itonep2 inp vss sin(0 -${amplitude}u 1.1meg)\nitonen2 inn vss sin(0 ${amplitude}u 1.1meg)\n"
        simulate $folder $name [deck $card $tones [output $folder $name 5n 220u 20u]]
        lassign [record $folder $name] times values
        set result [intermodulation $times $values 1.0e6 1.1e6 $amplitude]
        dict with result {
            puts [format "model im3_%su_dbc = %.4g (tones %.4g and %.4g uA, products %.4g and %.4g nA, input intercept %.4g uA)" \
                $amplitude $im3_dbc [expr {$tone1 * 1e6}] [expr {$tone2 * 1e6}] \
                [expr {$low * 1e9}] [expr {$high * 1e9}] $intercept]
        }
    }
}

# test oscillation against 0.634 times the model's own cutoff; test_en rises at 2 us inside the
# wrapper, since the fixture holds its own test_en low
proc oscillation {card folder} {
    set lines "vtest_model test_model vss pwl(0 0 2u 0 2.01u 1.2)\n"
    set control "ac dec 200 10k 20meg\nlet gain = db(v(senp) - v(senn))\n"
    append control "wrdata [file join $folder oscillation_ac.dat] gain\n"
    append control "tran 5n 40u 0 5n\nlinearize v(osc_out)\nlet square = v(osc_out) - 0.6\n"
    append control "wrdata [file join $folder oscillation.dat] square\n"
    simulate $folder oscillation [deck $card $lines $control test_model]
    lassign [record $folder oscillation_ac] freqs gains
    set cutoff [measure::cutoff $freqs $gains]
    lassign [record $folder oscillation] times values
    set result [measure::oscillation $times $values 12]
    set frequency [dict get $result frequency]
    puts [format "model osc_err_pct = %.4g (oscillation %.5g MHz against 0.634 times the cutoff of %.5g MHz, osc_out swing %.3g V)" \
        [expr {100.0 * ($frequency / (0.634 * $cutoff) - 1.0)}] [expr {$frequency / 1e6}] [expr {$cutoff / 1e6}] [expr {2.0 * [dict get $result amplitude]}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc != 3 || [lindex $argv 0] ni {thd two_tone oscillation}} {
        puts stderr "usage: tclsh benches/model_records.tcl thd|two_tone|oscillation CHARACTERISATION_FOLDER OUT_FOLDER"
        exit 2
    }
    lassign $argv record characterisation folder
    if {[catch {
        file mkdir $folder
        set card [model_card $characterisation wcdma]
        puts "model: lpf_model at the 2.5 MHz setting, $card"
        $record $card $folder
    } message]} {
        puts stderr "model records: $message"
        exit 1
    }
}
