# figures from the data files that a bench deck writes into its run folder
source [file join [file dirname [info script]] measure.tcl]

set channels {bt 0.51e6 dect 0.87e6 wcdma 2.5e6}
set cases {2e-6_0.45 2e-6_0.70 -2e-6_0.45 -2e-6_0.70}

proc response {path} {
    set rows [measure::read_table $path]
    return [list [measure::column $rows 0] [measure::column $rows 1]]
}

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# the map may run either way, so the ends are sorted by cutoff
proc tune {folder} {
    set cutoffs {}
    foreach end {0.1 1.0} {
        lassign [response [file join $folder tune_$end.dat]] freqs gains
        lappend cutoffs [measure::cutoff $freqs $gains]
    }
    set cutoffs [lsort -real $cutoffs]
    figure fc_min_mhz [expr {[lindex $cutoffs 0] / 1e6}]
    figure fc_max_mhz [expr {[lindex $cutoffs 1] / 1e6}]
}

# each setting at both signs of the common-mode input current and both ends of the load window;
# the dc current gain is read at 10 khz, the bench's lowest frequency, and the lowest of the four
# cases is printed as well where they spread by more than 0.05 db
proc channels {folder} {
    foreach {name target} $::channels {
        set ripples {}
        set losses {}
        set dcgains {}
        set cutoff ""
        foreach case $::cases {
            lassign [response [file join $folder ch_${name}_$case.dat]] freqs gains
            set fc [measure::cutoff $freqs $gains]
            lappend ripples [measure::ripple $freqs $gains 10e3 [expr {0.9 * $fc}]]
            lappend losses [measure::attenuation $freqs $gains [expr {2.0 * $fc}]]
            lappend dcgains [measure::interpolate $freqs $gains 10e3]
            if {$case eq "2e-6_0.45"} {
                set cutoff $fc
                set dcgain [lindex $dcgains end]
                if {abs($fc / $target - 1.0) > 0.01} {
                    error "setting $name: cutoff [format %.4g $fc] Hz is not within 1% of $target Hz"
                }
            }
        }
        figure fc_${name}_mhz [expr {$cutoff / 1e6}]
        figure ripple_${name}_db [measure::worst_max $ripples]
        figure att_${name}_db [measure::worst_min $losses]
        figure dcgain_${name}_db $dcgain
        set lowest [measure::worst_min $dcgains]
        if {[measure::worst_max $dcgains] - $lowest > 0.05} {
            figure dcgain_${name}_low_db $lowest
        }
    }
}

# full scale where the output thd crosses 1%, against the output noise up to the cutoff
proc dr {folder} {
    set records [glob -nocomplain -directory $folder dr_tran_*.dat]
    if {[llength $records] < 2} {
        error "fewer than two transient records in $folder"
    }
    set measured {}
    foreach path $records {
        set rows [measure::read_table $path]
        set times [measure::column $rows 0]
        set values [measure::column $rows 1]
        set fundamental [measure::harmonic $times $values 500e3]
        set distortion [measure::thd $times $values 500e3]
        lappend measured [list $fundamental $distortion]
        regexp {dr_tran_(.+)\.dat$} [file tail $path] -> amplitude
        figure thd_${amplitude}_pct [expr {$distortion * 100.0}]
    }
    set fundamentals {}
    set distortions {}
    foreach pair [lsort -real -index 0 $measured] {
        lappend fundamentals [lindex $pair 0]
        lappend distortions [lindex $pair 1]
    }
    set full_scale ""
    foreach d0 [lrange $distortions 0 end-1] d1 [lrange $distortions 1 end] \
            o0 [lrange $fundamentals 0 end-1] o1 [lrange $fundamentals 1 end] {
        if {$d0 < 0.01 && $d1 >= 0.01} {
            set share [expr {(log(0.01) - log($d0)) / (log($d1) - log($d0))}]
            set full_scale [expr {exp(log($o0) + $share * (log($o1) - log($o0)))}]
            break
        }
    }
    if {$full_scale eq ""} {
        error "thd does not cross 1% within the amplitudes run: $distortions"
    }
    lassign [response [file join $folder dr_ac.dat]] freqs gains
    set fc [measure::cutoff $freqs $gains]
    lassign [response [file join $folder dr_noise.dat]] freqs densities
    set noise [measure::noise_rms $freqs $densities 10e3 $fc]
    figure full_scale_ua [expr {$full_scale / sqrt(2.0) * 1e6}]
    figure noise_na [expr {$noise * 1e9}]
    figure dr_db [expr {20.0 * log10($full_scale / sqrt(2.0) / $noise)}]

    set channel [open [file join $folder cells.spice]]
    set cells [read $channel]
    close $channel
    set channel [open circuits/lpf.spice]
    set top [read $channel]
    close $channel
    set gates [measure::extracted_gates $cells $top]
    set breakdown [measure::noise_classes [measure::read_raw_point [file join $folder dr_noise_devices.raw]] $gates]
    set total [dict get $breakdown total]
    figure noise_devices_na [expr {$total * 1e9}]
    dict for {class power} [dict get $breakdown powers] {
        figure noise_${class}_pct [expr {100.0 * $power / ($total * $total)}]
    }
}

# start-up cases of the deck, and the signals of each record in their order
set startup_cases {ramp_lo ramp_hi iref_late test_mode}
set startup_signals {a1 a2 a3 a4 a5 vcas vbp step_out}

# one line a name and its value: the case's end of the last ramp, end of the record and its
# operating point
proc startup_reference {path} {
    if {![file exists $path]} {
        error "missing data file $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set reference {}
    foreach line $lines {
        if {[llength $line] != 2 || ![measure::finite [lindex $line 1]]} {
            error "unparsed line in $path: $line"
        }
        dict set reference {*}$line
    }
    foreach name [concat start stop vref $::startup_signals] {
        if {![dict exists $reference $name]} {
            error "$path has no $name"
        }
    }
    return $reference
}

# time from the end of the last ramp until every signal stays within 10 mV of the operating
# point: a2 to a5 against vref, a1 and the bias nodes against their own values. a1 carries the
# fixture's 2 uA of common-mode current, which the input common-mode loop holds about 12 mV
# from vref. A signal that never settles counts the whole record after the ramp
proc startup {folder} {
    set worst 0.0
    foreach case $::startup_cases {
        set reference [startup_reference [file join $folder startup_${case}_op.dat]]
        set rows [measure::read_table [file join $folder startup_$case.dat]]
        set columns [expr {2 * [llength $::startup_signals]}]
        if {[llength [lindex $rows 0]] != $columns} {
            error "startup_$case.dat has [llength [lindex $rows 0]] columns, not $columns"
        }
        set times [measure::column $rows 0]
        set start [dict get $reference start]
        set stop [dict get $reference stop]
        if {[lindex $times end] < $stop * (1.0 - 1e-6)} {
            error "startup_$case.dat ends at [lindex $times end] s, short of $stop s"
        }
        set slowest 0.0
        set index 1
        foreach signal $::startup_signals {
            set target [dict get $reference [expr {$signal in {a2 a3 a4 a5} ? "vref" : $signal}]]
            if {[catch {measure::settle_time $times [measure::column $rows $index] 0.01 $start $target} settle]} {
                if {![string match "no settling*" $settle]} {
                    error $settle
                }
                puts stderr [format "startup %s: %s never settles within 10 mV of %.4f V (%s)" $case $signal $target $settle]
                set settle [expr {[lindex $times end] - $start}]
            }
            set slowest [expr {max($slowest, $settle)}]
            incr index 2
        }
        figure settle_${case}_us [expr {$slowest * 1e6}]
        set worst [expr {max($worst, $slowest)}]
    }
    figure settle_us [expr {$worst * 1e6}]
}

# time after each bad input ends until the output is back within 1% of the tone's peak of the
# undisturbed run
proc recovery {folder} {
    set rows [measure::read_table [file join $folder recovery_reference.dat]]
    set times [measure::column $rows 0]
    set reference [measure::column $rows 1]
    set peak [measure::worst_max [lmap value $reference {expr {abs($value)}}]]
    foreach case {vctrl_low vctrl_high overdrive test_mode} {
        set rows [measure::read_table [file join $folder recovery_$case.dat]]
        if {[measure::column $rows 0] ne $times} {
            error "recovery_$case.dat is not on the reference's time grid"
        }
        set difference [lmap value [measure::column $rows 1] base $reference {expr {$value - $base}}]
        figure recovery_${case}_us [expr {1e6 * [measure::settle_time $times $difference [expr {0.01 * $peak}] 50e-6 0.0]}]
    }
}

proc record {path} {
    set rows [measure::read_table $path]
    return [list [measure::column $rows 0] [measure::column $rows 1]]
}

proc read_words {path} {
    if {![file exists $path]} {
        error "missing data file $path"
    }
    set channel [open $path]
    set words [string trim [read $channel]]
    close $channel
    return $words
}

proc cutoff_found {folder} {
    set path [file join $folder osc_cutoff.dat]
    set words [read_words $path]
    if {[llength $words] != 2 || ![string is double -strict [lindex $words 1]]} {
        error "unparsed cutoff in $path: $words"
    }
    set fc [lindex $words 1]
    if {$fc <= 0} {
        error "no cutoff found for the setting"
    }
    return $fc
}

# the test oscillation against 0.634 fc, over its last 12 periods, source at 500 kohm and open
proc osc {folder} {
    set fc [cutoff_found $folder]
    figure fc_mhz [expr {$fc / 1e6}]
    foreach {suffix file} {"" osc_a2.dat _open osc_a2_open.dat} {
        lassign [record [file join $folder $file]] times values
        set result [measure::oscillation $times $values 12]
        set frequency [dict get $result frequency]
        figure f_osc${suffix}_mhz [expr {$frequency / 1e6}]
        figure err${suffix}_pct [expr {($frequency / (0.634 * $fc) - 1.0) * 100.0}]
        figure amp${suffix}_mv [expr {[dict get $result amplitude] * 1e3}]
    }
}

# rising edges of osc_out at half the supply
proc osc_out_edges {out_path vdd_path} {
    lassign [record $out_path] times values
    lassign [record $vdd_path] supply_times supplies
    return [measure::rising_crossings $times $values [expr {[lindex $supplies 0] / 2.0}]]
}

# figures of one 0.51 mhz point against 0.634 fc
proc point_figures {fc result} {
    set frequency [dict get $result frequency]
    figure fc_mhz [expr {$fc / 1e6}]
    figure f_osc_khz [expr {$frequency / 1e3}]
    figure err_pct [expr {($frequency / (0.634 * $fc) - 1.0) * 100.0}]
    figure amp_mv [expr {[dict get $result amplitude] * 1e3}]
}

# one point of frequency against amplitude, 0.51 mhz setting, over its last eight periods
proc osc_amplitude {folder} {
    set fc [cutoff_found $folder]
    lassign [record [file join $folder osc_a2.dat]] times values
    point_figures $fc [measure::oscillation $times $values 8]
}

# the 0.51 mhz setting under mismatch, timed on osc_out's edges, which the counter counts,
# with the swing of a2 over the same periods
proc osc_bt {folder} {
    set fc [cutoff_found $folder]
    set crossings [osc_out_edges [file join $folder osc_out.dat] [file join $folder osc_vdd.dat]]
    lassign [record [file join $folder osc_a2.dat]] times values
    point_figures $fc [measure::oscillation_at $crossings $times $values 8]
}

# period of each rising edge of osc_out after test_en rises, the edges a count of eight
# periods must ignore to read every period within 0.5% of the settled one, and the time
# from the start of the record after which every period is within it
proc settle {folder} {
    set crossings [osc_out_edges [file join $folder settle_osc_out.dat] [file join $folder settle_vdd.dat]]
    set periods [measure::edge_periods $crossings]
    set settled [measure::settled_period $periods 8]
    set edge 2
    foreach period $periods {
        figure [format "period_%02d_dev_pct" $edge] [expr {($period / $settled - 1.0) * 100.0}]
        incr edge
    }
    figure period_settled_us [expr {$settled * 1e6}]
    figure settle_edges [measure::settle_edges $periods 8 0.005]
    figure settled_after_us [expr {[measure::settled_after $crossings 8 0.005] * 1e6}]
}

# int3's unit devices by stack, as name and instance stem; the p side of each stack drains into
# a node at vref plus the offset, the n side into one at vref minus it
set headroom_stacks {
    diode {pmos_source xpsd pmos_cascode xpcd upper_cascode xnud booster xnbd booster_load xpld
        lower_cascode xnld triode xtdd}
    branch {pmos_source xps2 pmos_cascode xpc2 upper_cascode xnu2 booster xnb2 booster_load xpl2
        lower_cascode xnl2 triode xtr2}
}

# vds over vdsat against the offset, from a record of offset, vds, offset, vdsat
proc saturation_ratio {path} {
    set rows [measure::read_table $path]
    set offsets [measure::column $rows 0]
    if {[lindex $offsets 0] != 0} {
        error "$path: the sweep does not start with the node pair at vref"
    }
    set ratios {}
    foreach vds [measure::column $rows 1] vdsat [measure::column $rows 3] {
        if {$vdsat <= 0} {
            error "$path: saturation voltage $vdsat is not positive"
        }
        lappend ratios [expr {$vds / $vdsat}]
    }
    return [list $offsets $ratios]
}

# first offset at which a ratio that starts at 1 or more falls below 1, between grid points
proc saturation_limit {offsets ratios} {
    foreach s0 [lrange $offsets 0 end-1] s1 [lrange $offsets 1 end] \
            r0 [lrange $ratios 0 end-1] r1 [lrange $ratios 1 end] {
        if {$r0 >= 1.0 && $r1 < 1.0} {
            return [expr {$s0 + ($s1 - $s0) * ($r0 - 1.0) / ($r0 - $r1)}]
        }
    }
    return ""
}

# every unit device of int3's diode stack and second output branch at each setting: the ratio with
# the node pair at vref, the largest offset at which every device that is saturated at vref stays
# saturated, and the ratio at the offset asked for, or at this corner's own largest one; each
# device's figure is the lower of its p and n sides
proc headroom {folder} {
    set path [file join $folder headroom_swing.dat]
    set words [read_words $path]
    if {[llength $words] != 6} {
        error "unparsed offsets in $path: $words"
    }
    foreach word $words {
        if {![measure::finite $word]} {
            error "unparsed offsets in $path: $words"
        }
    }
    foreach setting {bt dect wcdma} {-> asked} $words {
        set records {}
        set limit ""
        dict for {stack devices} $::headroom_stacks {
            foreach {device stem} $devices {
                foreach side {p n} {
                    lassign [saturation_ratio [file join $folder headroom_${setting}_$stem$side.dat]] offsets ratios
                    dict set records $stack $device $side [list $offsets $ratios]
                    if {$device eq "triode" || [lindex $ratios 0] < 1.0} continue
                    set end [saturation_limit $offsets $ratios]
                    if {$end ne "" && ($limit eq "" || $end < $limit)} {
                        set limit $end
                    }
                }
            }
        }
        if {$limit eq ""} {
            error "$setting: no saturated device leaves saturation within the sweep"
        }
        figure swing_${setting}_mv [expr {$limit * 1e3}]
        set swing [expr {$asked > 0 ? $asked : $limit}]
        figure swing_used_${setting}_mv [expr {$swing * 1e3}]
        dict for {stack devices} $records {
            dict for {device sides} $devices {
                set at_vref {}
                set at_swing {}
                dict for {side record} $sides {
                    lassign $record offsets ratios
                    lappend at_vref [lindex $ratios 0]
                    lappend at_swing [measure::interpolate $offsets $ratios $swing]
                }
                figure ${setting}_${stack}_${device} [measure::worst_min $at_vref]
                figure ${setting}_${stack}_${device}_swing [measure::worst_min $at_swing]
            }
        }
    }
}

set bench [lindex $argv 0]
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
if {[llength $argv] > 1} {
    set folder [lindex $argv 1]
}
if {$bench ni {tune channels dr startup recovery osc osc_bt osc_amplitude settle headroom}} {
    puts stderr "usage: post.tcl tune|channels|dr|startup|recovery|osc|osc_bt|osc_amplitude|settle|headroom ?folder?"
    exit 2
}
if {[catch {$bench $folder} message]} {
    puts stderr "post $bench: $message"
    exit 1
}
