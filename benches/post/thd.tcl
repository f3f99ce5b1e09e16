source [file join [file dirname [info script]] .. lib measure.tcl]

# two periods from 20 ms, with the tone at full swing from 10 ms
lassign [measure::read_columns [file join $env(SIGNOFF_DIR) thd_wave.txt] 4] time input - output
lassign [measure::harmonic $time $output 100 1 0.02 2] cosine sine
set swing [expr {2.0 * hypot($cosine, $sine)}]
puts [format "out_vpp = %.4g" $swing]
puts [format "thd_pct = %.4g" [measure::thd_pct $time $output 100 0.02 2]]

foreach size {half large} {
    lassign [measure::read_columns [file join $env(SIGNOFF_DIR) thd_wave_$size.txt] 2] time output
    lassign [measure::harmonic $time $output 100 1 0.02 2] cosine sine
    puts [format "out_vpp_%s = %.4g" $size [expr {2.0 * hypot($cosine, $sine)}]]
    puts [format "thd_%s_pct = %.4g" $size [measure::thd_pct $time $output 100 0.02 2]]
}

# analysis time of the five transients
puts [format "thd_cpu_s = %.4g" [measure::analysis_seconds [file join $env(SIGNOFF_DIR) thd_time.txt] 5]]
