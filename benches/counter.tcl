# fc_counter around the filter's verilog-a model, co-simulated in ngspice through d_cosim
source [file join [file dirname [info script]] measure.tcl]

# channel cutoffs, and one near the bottom of the control range whose code sets bit 10
set settings {wcdma 2.5e6 dect 0.87e6 bt 0.51e6 low 0.35e6}
set ratio 0.634
set vdd 1.2

# g_eff of the unit branch at the 2.5 mhz setting on transistors (tt), the first guess only
set g_first 45e-6

set model_osdi build/model/lpf_model.osdi

# setting search on the model's own test oscillation
set tolerance 0.005
set tries 5
set counted_periods 4

proc run_folder {} {
    if {[info exists ::env(SIGNOFF_DIR)]} {
        return $::env(SIGNOFF_DIR)
    }
    error "SIGNOFF_DIR is not set"
}

# next g from the frequency that the last one gave; the oscillation runs as g over c
proc next_g {g frequency target} {
    if {$g <= 0 || $frequency <= 0 || $target <= 0} {
        error "g $g, frequency $frequency and target $target must be positive"
    }
    return [expr {$g * $target / $frequency}]
}

# the check module's result line and its failure lines; the count of failure lines must
# match the failures it prints, and a run without exactly one result line is an error
proc check_result {output} {
    set result {}
    set reports 0
    set pattern {^fc_counter_check code (-?[0-9]+) expected ([-0-9.]+) period ([-0-9.]+) clock ([-0-9.]+) edges ([0-9]+) unknowns ([0-9]+) failures ([0-9]+)$}
    # ngspice ends its progress lines with a carriage return alone
    foreach line [split $output \r\n] {
        set line [string trim $line]
        if {[string match "fc_counter_check FAIL *" $line]} {
            incr reports
        } elseif {[string match "fc_counter_check *" $line]} {
            if {![regexp $pattern $line -> code expected period clock edges unknowns failures]} {
                error "unparsed result: $line"
            }
            if {[dict size $result] > 0} {
                error "more than one result line"
            }
            set result [dict create code $code expected $expected period_ns $period \
                clock_ns $clock edges $edges unknowns $unknowns failures $failures]
        }
    }
    if {[dict size $result] == 0} {
        error "no result line from the check module"
    }
    if {$reports != [dict get $result failures]} {
        error "[dict get $result failures] failures counted, $reports reported"
    }
    return $result
}

# model, source and load as the lpf cell sees them in the test benches
# gear, because trapezoidal steps far longer than the model's excess-phase lags ring at
# half the step rate, which the search took for a 22 mhz oscillation at 0.35 mhz
proc fixture {g} {
    return [string map [list @G@ $g @VDD@ $::vdd] {.options method=gear
.param vdd=@VDD@
vdd vdd 0 {vdd}
nlpf vdd 0 inp inn outp outn test_en osc_out lpf_card
.model lpf_card lpf_model g=@G@
vsrc src 0 0.6
rsp inp src 500k
rsn inn src 500k
csp inp 0 0.5p
csn inn 0 0.5p
vlp outp 0 0.55
vln outn 0 0.55
cosc osc_out 0 10f
}]
}

# last time point, which the script holds against the stop time
proc closing {} {
    return "let end_time = time\[length(time) - 1\]\necho \"end_time = \$&end_time\"\n.endc\n.end\n"
}

# test oscillation alone, test_en rising at 1 us
proc search_deck {g stop step data} {
    set text "counter setting search: test oscillation of the filter model\n"
    append text [fixture $g]
    append text "vtest test_src 0 pwl(0 0 1u 0 1.001u {vdd})\nrtest test_src test_en 1k\nctest test_en 0 10f\n"
    append text ".control\npre_osdi [file normalize $::model_osdi]\nset num_threads=1\n"
    append text "save v(osc_out)\ntran $step $stop 0 $step\n"
    append text "let level = v(osc_out) - [expr {$::vdd / 2.0}]\nwrdata $data level\n"
    append text [closing]
    return $text
}

# the check module runs reset, test_en and start, and judges the code itself; the clock
# is a full-swing sine behind 100 ohm as in the testcode bench, and the short maximum step
# bounds where the bridge places its edges, since a late edge can cost the count one cycle
proc check_deck {g stop vvp} {
    set text "counter check: fc_counter co-simulated around the filter model\n"
    append text [fixture $g]
    append text {vclk clk_src 0 sin({vdd/2} {vdd/2} 50meg)
rclk clk_src clk_a 100
cclk clk_a 0 20f
aadc [clk_a osc_out] [clk osc_in] to_logic
acheck [clk osc_in] [test_en_d c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 done] check
adac [test_en_d] [test_a] to_analog
rtest test_a test_en 1k
ctest test_en 0 10f
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p
}
    append text ".model check d_cosim simulation=\"ivlng\" sim_args=\[\"[file normalize $vvp]\"\] delay=100p\n"
    append text ".control\npre_osdi [file normalize $::model_osdi]\nset num_threads=1\n"
    append text "save v(osc_out)\ntran 0.25n $stop 0 0.25n\n"
    append text [closing]
    return $text
}

# ngspice in batch mode; a run that stops short of its end time has failed
proc ngspice {directory name text stop} {
    set deck [file join $directory $name.sp]
    set log [file join $directory $name.log]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        error "ngspice failed on $name.sp: $message"
    }
    set channel [open $log]
    set output [read $channel]
    close $channel
    if {![regexp -line {^end_time = ([-+0-9.eE]+)$} $output -> reached] || $reached < 0.999 * $stop} {
        error "$name.sp did not reach [format %.4g $stop] s, see $name.log"
    }
    return $output
}

# g whose test oscillation lies within the tolerance of the target frequency, and the
# delay from test_en to the first rising edge at that g
proc search {directory name target g} {
    for {set try 1} {$try <= $::tries} {incr try} {
        set stop [expr {1e-6 + 24.0 / $target}]
        set step [expr {1.0 / ($target * 200.0)}]
        set data [file join $directory search_${name}_$try.dat]
        ngspice $directory search_${name}_$try [search_deck $g $stop $step $data] $stop
        set rows [measure::read_table $data]
        set times [measure::column $rows 0]
        set values [measure::column $rows 1]
        set frequency [dict get [measure::oscillation $times $values $::counted_periods] frequency]
        if {abs($frequency / $target - 1.0) <= $::tolerance} {
            set first [lindex [measure::rising_crossings $times $values] 0]
            return [list $g $frequency [expr {$first - 1e-6}]]
        }
        set g [next_g $g $frequency $target]
    }
    error "setting $name: the oscillation is not within [expr {$::tolerance * 100}]% of $target Hz after $::tries tries"
}

proc main {} {
    set directory [run_folder]
    if {![file exists $::model_osdi]} {
        error "$::model_osdi is missing (make model)"
    }
    set vvp [file join $directory fc_counter_check.vvp]
    if {[catch {
        exec iverilog -g2012 -Wall -Wno-timescale -s fc_counter_check -o $vvp \
            rtl/fc_counter_check.sv rtl/fc_counter.sv 2>@1
    } message]} {
        error "iverilog failed: $message"
    }

    # settings from the top of the range down, each search starting from the g before
    set g [expr {$::g_first * [lindex $::settings 1] / 2.5e6}]
    set last_frequency ""
    set failures 0
    set figures {}
    foreach {name cutoff} $::settings {
        set target [expr {$::ratio * $cutoff}]
        if {$last_frequency ne ""} {
            set g [next_g $g $last_frequency $target]
        }
        lassign [search $directory $name $target $g] g last_frequency delay

        # reset and start take about 0.5 us, then the counter's sixteen edges with margin
        set stop [expr {1.5e-6 + $delay + 17.0 * 1.1 / $last_frequency}]
        set output [ngspice $directory check_$name [check_deck $g $stop $vvp] $stop]
        set result [check_result $output]
        incr failures [dict get $result failures]
        lappend figures g_${name}_us [expr {$g * 1e6}] code_$name [dict get $result code]
        if {[dict get $result period_ns] > 0} {
            lappend figures osc_${name}_mhz [expr {1e3 / [dict get $result period_ns]}] \
                expected_$name [dict get $result expected]
        }
    }
    foreach {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
    puts "failures = $failures"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch main message]} {
        puts stderr "counter: $message"
        exit 1
    }
}
