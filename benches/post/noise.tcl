source [file join [file dirname [info script]] .. lib measure.tcl]

# The drawn core's extraction numbers its devices afresh, so there the bias and the input stage are
# one block, core, and its pseudo-resistors' shot noise counts as gate shot and channel noise.
set blocks {
    xcore.xbias bias
    xcore.xinput input
    xcore core
    xgain2 gain2
    xbuffer buffer
    xwellp wells
    xwelln wells
    xrange_high logic
    xrange_low logic
    xsettle logic
}
set raw [measure::read_raw [file join $env(SIGNOFF_DIR) noise_spectra.raw]]
set split [measure::noise_split $raw $blocks {*.xmr*}]

# the parts are integrated step by step as power laws, so their total can differ slightly from vn_in_uvrms
dict set split parts_total [dict get $split total]
dict unset split total
foreach {name value} $split {
    puts [format "noise_%s_uv = %.4g" $name [expr {1e6 * $value}]]
}
