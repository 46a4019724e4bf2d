# the counter through the kit's stock flow in build/flow, then its slack and violations
source [file join [file dirname [info script]] report.tcl]

set work build/flow
set cores 2

proc main {} {
    if {![info exists ::env(FLOW_HOME)] || $::env(FLOW_HOME) eq ""} {
        set ::env(FLOW_HOME) /opt/orfs/flow
    }
    # yosys-abc hangs where TMPDIR is long
    set ::env(TMPDIR) /tmp

    set config [file normalize [file join [file dirname [info script]] config.mk]]
    file delete -force $::work
    file mkdir $::work
    set log [file join $::work flow.log]
    set start [clock seconds]
    set failed [catch {
        exec make -C $::work -f [file join $::env(FLOW_HOME) Makefile] DESIGN_CONFIG=$config \
            NUM_CORES=$::cores > $log 2>@1
    } message]
    puts stderr "flow: [expr {[clock seconds] - $start}] s, log in $log"
    if {$failed} {
        error "the flow failed: $message"
    }

    set reports [file join $::work reports ihp-sg13g2 fc_counter base]
    set logs [file join $::work logs ihp-sg13g2 fc_counter base]
    dict for {name value} [flow_report::figures $reports $logs] {
        puts "$name = $value"
    }
}

if {[catch main message]} {
    puts stderr $message
    exit 1
}
