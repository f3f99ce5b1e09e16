source [file join [file dirname [info script]] .. lib measure.tcl]

# the ramped drop across R must reach the live operating point's, within 2%
set operating [dict get [measure::read_terms [file join $env(SIGNOFF_DIR) startup_op.txt]] vr_op]
lassign [measure::read_columns [file join $env(SIGNOFF_DIR) startup_wave.txt] 2] time drop
puts [format "startup_final_ratio = %.4f" [expr {[lindex $drop end] / $operating}]]
puts [format "settle_us = %.4g" [expr {1e6 * [measure::settle_time $time $drop $operating 0.02]}]]
