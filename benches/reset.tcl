# reset test of the counter in icarus, unknown outputs after an asynchronous reset

# samples and unknowns from the testbench's closing lines; anything else it prints
# must be an unknown-output report, so a line that fits neither is an error
proc reset_figures {output} {
    set figures {}
    set reports 0
    foreach line [split $output \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[regexp {^(samples|unknowns) = ([0-9]+)$} $line -> name value]} {
            if {[dict exists $figures $name]} {
                error "$name printed twice"
            }
            dict set figures $name $value
        } elseif {[regexp {^unknown  } $line]} {
            incr reports
        } elseif {![regexp {^[^ ]+:[0-9]+: \$finish called} $line]} {
            error "unparsed line: $line"
        }
    }
    foreach name {samples unknowns} {
        if {![dict exists $figures $name]} {
            error "testbench printed no $name"
        }
    }
    if {[dict get $figures samples] == 0} {
        error "testbench took no samples"
    }
    if {$reports != [dict get $figures unknowns]} {
        error "[dict get $figures unknowns] unknowns counted, $reports reported"
    }
    return [dict get $figures unknowns]
}

proc main {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set directory $::env(SIGNOFF_DIR)
    set image [file join $directory fc_counter_reset.vvp]
    if {[catch {
        exec iverilog -g2012 -Wall -Wno-timescale -s fc_counter_reset -o $image \
            rtl/fc_counter_reset.sv rtl/fc_counter.sv 2>@1
    } message]} {
        error "iverilog failed: $message"
    }
    if {[catch {exec vvp -N $image 2>@1} output]} {
        error "vvp failed: $output"
    }
    set channel [open [file join $directory reset.log] w]
    puts $channel $output
    close $channel
    puts "unknowns = [reset_figures $output]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch main message]} {
        puts stderr "reset: $message"
        exit 1
    }
}
