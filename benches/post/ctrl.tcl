source [file join [file dirname [info script]] .. lib measure.tcl]

lassign [measure::read_columns [file join $env(SIGNOFF_DIR) ctrl_logic.txt] 12] \
    time sel_high - sel_low - settle - clock - reset - request
set level [expr {[tcl::mathfunc::max {*}$clock] / 2.0}]
set sequence [measure::logic_sequence $time $sel_high $sel_low $settle $clock $reset $level]
foreach name {settle_edges break_edges settle_rises_after} {
    puts "$name = [dict get $sequence $name]"
}
puts [format "select_overlap_ns = %.4g" [expr {1e9 * [dict get $sequence select_overlap]}]]

# settle_i closes the settle switches through gates alone
set forced [measure::first_edge [measure::crossings $time $request $level] 1 [lindex $time 0]]
set answer [measure::first_edge [measure::crossings $time $settle $level] 1 $forced]
puts [format "settle_forced_ns = %.4g" [expr {1e9 * ($answer - $forced)}]]
