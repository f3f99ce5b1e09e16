source [file join [file dirname [info script]] .. lib measure.tcl]

# the drop across R must reach the live operating point's, within 2%, after each start; the slow
# ramp's settling time counts from the end of the ramp at 10 ms
set operating [dict get [measure::read_terms [file join $env(SIGNOFF_DIR) startup_op.txt]] vr_op]
foreach {record ramp_end} {startup_wave.txt 0 startup_slow_wave.txt 10e-3 startup_dead_wave.txt 0} {
    lassign [measure::read_columns [file join $env(SIGNOFF_DIR) $record] 2] time drop
    puts [format "startup_final_ratio = %.4f" [expr {[lindex $drop end] / $operating}]]
    lassign [measure::since $time $drop $ramp_end] after level
    # a start that never reaches the live point reads as the record's length, above the row's limit
    if {abs([lindex $level end] - $operating) > 0.02 * abs($operating)} {
        puts [format "settle_us = %.4g" [expr {1e6 * [lindex $after end]}]]
    } else {
        puts [format "settle_us = %.4g" [expr {1e6 * [measure::settle_time $after $level $operating 0.02]}]]
    }
}
