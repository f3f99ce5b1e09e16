source [file join [file dirname [info script]] .. lib measure.tcl]

# two periods of the common mode and four of the differential tone in each range; the
# differential gain at 100 Hz stands for the one at 50 Hz, because the gates settle with a time
# constant near 0.3 s at tt (note on the floating gates' operating point), a corner near 0.5 Hz
lassign [measure::read_columns [file join $env(SIGNOFF_DIR) cmrr_wave.txt] 6] time differential - common - output
set worst {}
foreach {range start} {high 1.54 low 1.64} {
    set gain [measure::signed_gain $time $differential $output 100 $start 4]
    set leak [measure::signed_gain $time $common $output 50 $start 2]
    set cmrr [expr {20.0 * log10(abs($gain) / abs($leak))}]
    puts [format "gain_%s_db = %.4f" $range [expr {20.0 * log10(abs($gain))}]]
    puts [format "cmrr_%s_db = %.2f" $range $cmrr]
    if {$worst eq "" || $cmrr < $worst} {
        set worst $cmrr
    }
}
puts [format "cmrr_db = %.2f" $worst]
