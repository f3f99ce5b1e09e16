source [file join [file dirname [info script]] .. lib measure.tcl]

# time from the settle release at 20 ms until the output stays within 5 mV of its final level,
# the mean of the last two seconds, which must lie inside that band too
set release 20e-3
set band 5e-3
lassign [measure::read_columns [file join $env(SIGNOFF_DIR) settle_wave.txt] 2] time output
set end [lindex $time end]
set tail [lindex [measure::window $time $output [expr {$end - 2.0}] $end] 1]
set final [expr {[tcl::mathop::+ {*}$tail] / [llength $tail]}]
foreach v $tail {
    if {abs($v - $final) > $band} {
        error "settle: the output still moves [format %.3g [expr {1e3 * abs($v - $final)}]] mV in the last two seconds"
    }
}
set after {}
set level {}
foreach t $time v $output {
    if {$t >= $release} {
        lappend after [expr {$t - $release}]
        lappend level $v
    }
}
puts [format "settle_step_mv = %.4g" [expr {1e3 * abs([lindex $level 0] - $final)}]]
puts [format "settle_final_mv = %.4g" [expr {1e3 * $final}]]
set recovered [lindex $after 0]
for {set i [expr {[llength $after] - 1}]} {$i >= 0} {incr i -1} {
    if {abs([lindex $level $i] - $final) > $band} {
        set recovered [lindex $after [expr {$i + 1}]]
        break
    }
}
puts [format "settle_recovery_s = %.4g" $recovered]
