# the worst paths of each corner on the final extraction, in the form of the flow's own reports
set path $::env(REPORTS_DIR)/6_finish_corners.rpt

proc heading {path title} {
    set channel [open $path a]
    puts $channel "\n=========================================================================="
    puts $channel $title
    puts $channel "--------------------------------------------------------------------------"
    close $channel
}

close [open $path w]
heading $path "finish check_setup -verbose"
check_setup -verbose >> $path
foreach corner $::env(CORNERS) {
    foreach side {max min} {
        heading $path "finish report_checks -path_delay $side -scenes $corner"
        report_checks -path_delay $side -scenes $corner -format full_clock_expanded \
            -fields {slew cap input net fanout} -digits 4 >> $path
    }
}
