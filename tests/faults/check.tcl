# stand-in for signoff's faults check of the filter's configuration while its spec check stops at
# the locked out_of_reach records (the tool row in signoff/pending): the patch is applied to a copy
# of the tracked files, and the bench of the row it names must miss that row at tt

source [file join [file dirname [file normalize [info script]]] .. spec_table.tcl]

# fails and build of the [[fault]] block with this patch
proc fault_entry {text patch} {
    foreach block [blocks $text fault] {
        if {[regexp -line {^patch = "([^"]+)"} $block -> path] && $path eq $patch} {
            if {![regexp -line {^fails = "spec:([^"]+)"} $block -> row]} {
                error "the fault $patch names no spec row"
            }
            set build ""
            regexp -line {^build = "([^"]+)"} $block -> build
            return [list $row $build]
        }
    }
    error "no \[\[fault\]\] with patch $patch"
}

# bench of a row, from its figure BENCH.NAME in any of the configurations
proc row_bench {texts row} {
    foreach text $texts {
        foreach block [blocks $text spec] {
            if {[regexp -line "^name = \"$row\"" $block] && [regexp -line {^figure = "([a-z_]+)\.} $block -> bench]} {
                return $bench
            }
        }
    }
    error "no spec row $row with a bench figure"
}

# whether signoff sim's output says the row missed: a row that is met or not printed is no catch
proc caught {output row} {
    if {[regexp -line "^row $row, missed" $output]} {
        return 1
    }
    if {[regexp -line "^row $row, met" $output]} {
        return 0
    }
    error "signoff sim printed no verdict on row $row"
}

proc main {patch} {
    set configs [list [read_text signoff/lpf.toml] [read_text signoff/lpf.limits.toml]]
    lassign [fault_entry [lindex $configs 0] $patch] row build
    set bench [row_bench $configs $row]
    set name [file rootname [file tail $patch]]
    set copy [file normalize build/faults/$name]
    file delete -force $copy
    file mkdir $copy
    foreach path [split [string trim [exec git ls-files]] \n] {
        file mkdir [file join $copy [file dirname $path]]
        file copy $path [file join $copy $path]
    }
    cd $copy
    exec patch -p1 --batch --forward -i [file join $copy $patch] >@stdout 2>@stderr
    exec make layout nodesets model rtl > build.log 2>@1
    if {$build ne ""} {
        exec {*}$build >> build.log 2>@1
    }
    catch {exec signoff sim signoff/lpf.toml $bench --corner tt --samples 0 --out build/fault 2>@1} output
    set channel [open sim.log w]
    puts $channel $output
    close $channel
    if {![caught $output $row]} {
        error "fault $name: row $row is met with the fault in place (see $copy/sim.log)"
    }
    puts "fault $name: row $row missed at tt, caught"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: check.tcl PATCH"
        exit 2
    }
    if {[catch {main [lindex $argv 0]} message]} {
        puts stderr $message
        exit 1
    }
}
