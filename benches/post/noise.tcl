source [file join [file dirname [info script]] .. lib measure.tcl]

set blocks {
    xdut.xcore.xbias bias
    xdut.xcore.xinput input
    xdut.xgain2 gain2
    xdut.xbuffer buffer
    xdut logic
}
set terms [measure::read_terms [file join $env(SIGNOFF_DIR) noise_terms.txt]]
set split [measure::noise_split $terms $blocks {*.xmr*}]
foreach {name value} $split {
    puts [format "noise_%s_uv = %.4g" $name [expr {1e6 * $value}]]
}
