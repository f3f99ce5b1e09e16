source [file join [file dirname [info script]] .. lib measure.tcl]

set path [file join $env(SIGNOFF_DIR) run.log]
if {![file readable $path]} {
    error "cmrr: no file $path"
}
set log [open $path r]
set text [read $log]
close $log
if {![regexp {hold_pct = (\S+)} $text -> hold] || ![measure::finite $hold]} {
    error "cmrr: the run printed no holding current"
}

# CMRR divides the differential gain at 50 Hz by the common-mode gain at 50 Hz, both of the same
# range; the gain rows take the differential gain at the 300 Hz midband
set figures {}
foreach range {high low} {
    lassign [measure::read_columns [file join $env(SIGNOFF_DIR) cmrr_$range.txt] 5] \
        frequency differential_re differential_im common_re common_im
    set midband [measure::ac_value $frequency $differential_re $differential_im 300]
    set differential [measure::ac_value $frequency $differential_re $differential_im 50]
    set common [measure::ac_value $frequency $common_re $common_im 50]
    puts [format "gain_%s_db = %.4f" $range [measure::gain_db $midband]]
    lappend figures $range [measure::cmrr_db $differential $common]
}

# A holding current of 0.5% of the gate current moves the common-mode leak by up to 3 dB near
# 70 dB, so a sample whose gates were held less closely gives no CMRR. Its gains stand, because
# they move by far less.
if {$hold > 0.5} {
    puts "cmrr: no figure, the gates were held to $hold% of their current, more than 0.5%"
    exit 0
}
foreach {range cmrr} $figures {
    puts [format "cmrr_%s_db = %.2f" $range $cmrr]
}
puts [format "cmrr_db = %.2f" [lindex [measure::lowest $figures] 1]]
