# slack and route figures of the finished sequencer

# worst slack
# OpenSTA answers about 1e30 when no path is constrained, so such a value is refused.
set lines {}
foreach corner $::env(CORNERS) {
    foreach {check side} {setup max hold min} {
        set slack [worst_slack -corner $corner -$side]
        if {![string is double -strict $slack] || abs($slack) > 1e6} {
            error "no $check slack at the $corner corner (read '$slack')"
        }
        lappend lines [format "%s_slack_%s_ns = %.4f" $check $corner $slack]
    }
}

# detailed-route violations
set metrics_file $::env(LOG_DIR)/5_2_route.json
set stream [open $metrics_file]
set metrics [read $stream]
close $stream
if {![regexp {"detailedroute__route__drc_errors"\s*:\s*(\d+)\s*[,\}]} $metrics -> violations]} {
    error "no violation count in $metrics_file"
}
lappend lines "drc_violations = $violations"

set stream [open $::env(REPORTS_DIR)/figures.txt w]
puts $stream [join $lines \n]
close $stream
