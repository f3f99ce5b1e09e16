source [file join [file dirname [info script]] .. lib measure.tcl]

# one period of each range, high from 10 ms and low from 25 ms
lassign [measure::read_columns [file join $env(SIGNOFF_DIR) tran_wave.txt] 4] time input - output
set high [measure::signed_gain $time $input $output 100 0.010 1]
set low [measure::signed_gain $time $input $output 100 0.025 1]
puts [format "gain_high = %.5g" $high]
puts [format "gain_low = %.5g" $low]
puts [format "gain_error_db = %.4g" [measure::gain_error_db [list $high $low] {40 28}]]

# the logic's sequence, counted in clock edges at half the supply
lassign [measure::read_columns [file join $env(SIGNOFF_DIR) tran_logic.txt] 12] \
    time sel_high - sel_low - settle - clock - reset - supply
set level [expr {[lindex $supply end] / 2.0}]
set sequence [measure::logic_sequence $time $sel_high $sel_low $settle $clock $reset $level]
foreach name {settle_edges settle_rises_after break_edges} {
    puts "$name = [dict get $sequence $name]"
}
puts [format "select_overlap_ns = %.4g" [expr {1e9 * [dict get $sequence select_overlap]}]]

# the run's own time, written by the deck (finding 9: the bench is timed)
set handle [open [file join $env(SIGNOFF_DIR) tran_time.txt] r]
set text [read $handle]
close $handle
if {![regexp {Transient analysis time\s*=\s*([0-9.eE+-]+)} $text -> seconds]} {
    error "tran: no transient analysis time in tran_time.txt: $text"
}
puts [format "tran_cpu_s = %.4g" $seconds]
