# datasheet plots from the benches' own output, drawn by gnuplot into doc/
# usage: tclsh doc/plots.tcl [RUNS], RUNS the spec folder of a sign-off run (build/signoff/lpf/spec)
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches measure.tcl]

set runs [expr {$argc > 0 ? [lindex $argv 0] : [file join $root build signoff lpf spec]}]
set work [file join $root build plots]
file mkdir $work
set corners {tt ss_cold ss_hot ff_cold}

proc need {path} {
    if {![file exists $path]} {error "missing $path"}
    return $path
}

proc gnuplot {name script} {
    set path [file join $::work $name.gp]
    set channel [open $path w]
    puts $channel "set terminal pngcairo size 640,400 font 'sans,10'"
    puts $channel "set output '[file join $::root doc $name.png]'"
    puts $channel "set grid"
    puts $channel "set termoption noenhanced"
    puts $channel $script
    close $channel
    exec gnuplot $path
}

# figures that a run printed, as name -> value
proc printed {folder} {
    set figures [dict create]
    foreach log [glob -nocomplain -directory $folder *.log] {
        set channel [open $log]
        foreach line [split [read $channel] \n] {
            if {[regexp {^(\w+)\s*=\s*(\S+)$} [string trim $line] -> name value] && [string is double -strict $value]} {
                dict set figures $name $value
            }
        }
        close $channel
    }
    return $figures
}

# response at the three settings, tt, 2 uA into each input, load at 0.45 V
set lines {}
foreach setting {bt dect wcdma} label {"0.51 MHz" "0.87 MHz" "2.5 MHz"} {
    set data [need [file join $runs channels tt ch_${setting}_2e-6_0.45.dat]]
    lappend lines "'$data' using 1:2 with lines lw 2 title '$label'"
}
gnuplot response "set logscale x
set xrange \[1e4:2e7\]
set yrange \[-60:5\]
set xlabel 'frequency (Hz)'
set ylabel 'current gain (dB)'
set key bottom left
plot [join $lines ", "]"

# cutoff against vctrl at every corner
set lines {}
foreach corner $corners {
    set table [file join $work tuning_$corner.dat]
    set points {}
    foreach path [glob -directory [file join $runs tune $corner] tune_*.dat] {
        regexp {tune_([0-9.]+)\.dat$} $path -> vctrl
        set rows [measure::read_table $path]
        set fc [measure::cutoff [measure::column $rows 0] [measure::column $rows 1]]
        lappend points [list $vctrl [expr {$fc / 1e6}]]
    }
    set channel [open $table w]
    foreach point [lsort -real -index 0 $points] {puts $channel $point}
    close $channel
    lappend lines "'$table' using 1:2 with linespoints lw 2 title '$corner'"
}
gnuplot tuning "set logscale y
set xlabel 'vctrl (V)'
set ylabel 'cutoff (MHz)'
set xrange \[0.1:1.0\]
plot [join $lines ", "], 0.51 with lines dt 2 lc 'gray' notitle, 0.87 with lines dt 2 lc 'gray' notitle, 2.5 with lines dt 2 lc 'gray' notitle"

# output noise current density at the 2.5 MHz setting, tt, with its split by device class
set figures [printed [file join $runs dr tt]]
set split {}
foreach class {pmos_source triode cascode rest} label {"pmos sources" "triode devices" "cascodes" "rest"} {
    if {![dict exists $figures noise_${class}_pct]} {error "dr tt printed no noise_${class}_pct"}
    lappend split [format "%s %.0f%%" $label [dict get $figures noise_${class}_pct]]
}
set data [need [file join $runs dr tt dr_noise.dat]]
gnuplot noise "set logscale xy
set xlabel 'frequency (Hz)'
set ylabel 'output noise (A/rtHz)'
set title 'integrated to the cutoff: [join $split {, }]' font 'sans,9'
plot '$data' using 1:2 with lines lw 2 title 'tt, 2.5 MHz setting'"

# thd against input amplitude at 500 khz, 2.5 MHz setting
set lines {}
foreach corner $corners {
    set figures [printed [file join $runs dr $corner]]
    set table [file join $work thd_$corner.dat]
    set channel [open $table w]
    set points [lsort -real -index 0 [lmap name [dict keys $figures thd_*u_pct] {
        regexp {thd_(\d+)u_pct} $name -> amplitude
        list $amplitude [dict get $figures $name]
    }]]
    if {![llength $points]} {error "dr $corner printed no thd figures"}
    foreach point $points {puts $channel $point}
    close $channel
    lappend lines "'$table' using 1:2 with linespoints lw 2 title '$corner'"
}
gnuplot thd "set logscale y
set xlabel 'input amplitude a side (uA peak)'
set ylabel 'THD (%)'
plot [join $lines ", "], 1 with lines dt 2 lc 'gray' notitle"
puts "plots written to [file join $root doc]"
