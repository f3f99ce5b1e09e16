source [file join [file dirname [info script]] .. lib measure.tcl]

# high range from 10 ms, low range from 45 ms, two periods each
lassign [measure::read_columns [file join $env(SIGNOFF_DIR) tran_wave.txt] 4] time input - output
set high [measure::signed_gain $time $input $output 100 0.010 2]
set low [measure::signed_gain $time $input $output 100 0.045 2]
puts [format "gain_high = %.5g" $high]
puts [format "gain_low = %.5g" $low]
puts [format "gain_error_db = %.4g" [measure::gain_error_db [list $high $low] {40 28}]]
