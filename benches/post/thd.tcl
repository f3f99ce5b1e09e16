source [file join [file dirname [info script]] .. lib measure.tcl]

# six periods: the first is left for the coupling network, five are measured
lassign [measure::read_columns [file join $env(SIGNOFF_DIR) thd_wave.txt] 4] time input - output
set swing [expr {2.0 * hypot({*}[measure::harmonic $time $output 100 1 0.01 5])}]
puts [format "out_vpp = %.4g" $swing]
puts [format "thd_pct = %.4g" [measure::thd_pct $time $output 100 0.01 5]]
