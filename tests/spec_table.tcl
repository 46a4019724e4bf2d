# stand-in for the spec rows that signoff leaves unjudged when its spec check stops early (see
# the tool row in signoff/pending): every row of signoff's own table must read met, except the
# rows that the pending list holds, which are found by their about text in the configurations

proc read_text {path} {
    if {![file exists $path]} {
        error "missing file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# the text of every [[kind]] block of a configuration, up to the next table
proc blocks {text kind} {
    set found {}
    foreach block [lrange [split [string map [list "\[\[$kind\]\]" \x01] $text] \x01] 1 end] {
        lappend found [lindex [split [string map {"\n\[" \x02} $block] \x02] 0]
    }
    return $found
}

# name and about of every [[spec]] block of a configuration's text
proc spec_rows {text} {
    set rows {}
    foreach block [blocks $text spec] {
        if {![regexp -line {^name = "([^"]+)"} $block -> name]} {
            error "a spec block has no name"
        }
        set about $name
        regexp -line {^about = "([^"]+)"} $block -> about
        lappend rows $name $about
    }
    return $rows
}

# pending row names of one configuration, from lines NAME:spec:ROW
proc pending_rows {text config} {
    set names {}
    foreach line [split $text \n] {
        if {[regexp "^${config}:spec:(\\S+)" $line -> name] && $name ne "run"} {
            lappend names $name
        }
    }
    return $names
}

# status of each line of the table, in its order, as {about status}
proc table_rows {text} {
    set rows {}
    foreach line [lrange [split [string trim $text] \n] 2 end] {
        set cells [lmap cell [split [string trim $line |] |] {string trim $cell}]
        if {[llength $cells] != 8} {
            error "unparsed table line: $line"
        }
        lappend rows [list [lindex $cells 0] [lindex $cells 7]]
    }
    if {$rows eq ""} {
        error "the table has no rows"
    }
    return $rows
}

# the table lines that are neither met nor held by a pending row whose about text is its own alone
proc misses {table configs pending config} {
    set abouts {}
    foreach text $configs {
        foreach {name about} [spec_rows $text] {
            dict lappend abouts $about $name
        }
    }
    set excused {}
    foreach name [pending_rows $pending $config] {
        dict for {about names} $abouts {
            if {$name in $names} {
                if {[llength $names] != 1} {
                    error "pending row $name shares its about text with [join $names {, }]"
                }
                lappend excused $about
            }
        }
    }
    set missed {}
    foreach row [table_rows $table] {
        lassign $row about status
        if {![string match "met*" $status] && $about ni $excused} {
            lappend missed "$about: $status"
        }
    }
    return $missed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 4} {
        puts stderr "usage: spec_table.tcl NAME TABLE PENDING CONFIG..."
        exit 2
    }
    lassign $argv config table pending
    if {[catch {
        set configs [lmap path [lrange $argv 3 end] {read_text $path}]
        misses [read_text $table] $configs [read_text $pending] $config
    } missed]} {
        puts stderr "spec table: $missed"
        exit 1
    }
    foreach line $missed {
        puts "spec table: not met: $line"
    }
    puts "spec table: [llength $missed] rows not met outside the pending list"
    exit [expr {[llength $missed] > 0}]
}
