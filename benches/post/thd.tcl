source [file join [file dirname [info script]] .. lib measure.tcl]

# settle falls at 5 ms; two periods from 10 ms are measured
lassign [measure::read_columns [file join $env(SIGNOFF_DIR) thd_wave.txt] 4] time input - output
lassign [measure::harmonic $time $output 100 1 0.01 2] cosine sine
set swing [expr {2.0 * hypot($cosine, $sine)}]
puts [format "out_vpp = %.4g" $swing]
puts [format "thd_pct = %.4g" [measure::thd_pct $time $output 100 0.01 2]]

foreach size {half large} {
    lassign [measure::read_columns [file join $env(SIGNOFF_DIR) thd_wave_$size.txt] 2] time output
    lassign [measure::harmonic $time $output 100 1 0.01 2] cosine sine
    puts [format "out_vpp_%s = %.4g" $size [expr {2.0 * hypot($cosine, $sine)}]]
    puts [format "thd_%s_pct = %.4g" $size [measure::thd_pct $time $output 100 0.01 2]]
}
