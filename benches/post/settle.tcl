source [file join [file dirname [info script]] .. lib measure.tcl]

# time from the settle release at 20 ms until the output stays within 5 mV of its final level,
# the mean of the last two seconds; an output that still leaves the band there has not recovered
# in the record, and reads as the record's length after the release
set release 20e-3
set band 5e-3
lassign [measure::read_columns [file join $env(SIGNOFF_DIR) settle_wave.txt] 2] time output
set end [lindex $time end]
set tail [lindex [measure::window $time $output [expr {$end - 2.0}] $end] 1]
set final [expr {[tcl::mathop::+ {*}$tail] / [llength $tail]}]
set moving 0.0
foreach v $tail {
    set moving [expr {max($moving, abs($v - $final))}]
}
puts [format "settle_tail_mv = %.4g" [expr {1e3 * $moving}]]
lassign [measure::since $time $output $release] after level
puts [format "settle_step_mv = %.4g" [expr {1e3 * abs([lindex $level 0] - $final)}]]
puts [format "settle_final_mv = %.4g" [expr {1e3 * $final}]]
set recovered [lindex $after 0]
if {$moving > $band} {
    set recovered [lindex $after end]
} else {
    for {set i [expr {[llength $after] - 1}]} {$i >= 0} {incr i -1} {
        if {abs([lindex $level $i] - $final) > $band} {
            set recovered [lindex $after [expr {$i + 1}]]
            break
        }
    }
}
puts [format "settle_recovery_s = %.4g" $recovered]
