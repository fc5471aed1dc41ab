# ----------------------------------------------------------------------
# corners.tcl  worst setup and hold paths at each corner
# ----------------------------------------------------------------------
# The stock final report gives only the worst path over both corners.

set filename $::env(REPORTS_DIR)/6_finish_corners.rpt
close [open $filename w]

foreach corner $::env(CORNERS) {
    foreach delay {max min} {
        set heading "finish $corner report_checks -path_delay $delay"
        set channel [open $filename a]
        puts $channel "\n=========================================================================="
        puts $channel $heading
        puts $channel "--------------------------------------------------------------------------"
        close $channel

        report_checks -corner $corner -path_delay $delay -group_path_count 1 \
            -fields {slew cap input net fanout} -format full_clock_expanded \
            -digits 4 >> $filename
    }
}
