source [file join [file dirname [info script]] .. lib measure.tcl]

set names {gate_at_vcmi_p_pa gate_at_vcmi_n_pa cmrr_level_error_p_mv cmrr_level_error_n_mv
    cmrr_shift_mv cmrr_slope_p_pct_mv cmrr_slope_n_pct_mv cmrr_fit_kept_p cmrr_fit_kept_n
    cmrr_slip_high_uv cmrr_slip_low_uv cmrr_slip_shift_p_uv cmrr_slip_shift_n_uv}
set printed [measure::read_figures [file join $env(SIGNOFF_DIR) run.log]]
foreach name $names value [measure::require $printed $names] {
    set figure($name) $value
}

# A gate more than 1 uV off its source marks a transient operating point, which gives no figure,
# and a fit needs a dozen points on each gate to stand.
foreach name {cmrr_slip_high_uv cmrr_slip_low_uv cmrr_slip_shift_p_uv cmrr_slip_shift_n_uv} {
    if {$figure($name) > 1.0} {
        error "cmrr: $name is $figure($name), the operating point was a transient one"
    }
}
foreach gate {p n} {
    if {$figure(cmrr_fit_kept_$gate) < 12} {
        error "cmrr: the fit kept $figure(cmrr_fit_kept_$gate) points on gate $gate"
    }
}

# response at 50 Hz, the leak ratio taken at the same point as the differential gain; the gain
# rows take the differential gain at the 300 Hz midband
proc response {name} {
    lassign [measure::read_columns [file join $::env(SIGNOFF_DIR) $name.txt] 5] \
        frequency differential_re differential_im common_re common_im
    set midband [measure::ac_value $frequency $differential_re $differential_im 300]
    set differential [measure::ac_value $frequency $differential_re $differential_im 50]
    set common [measure::ac_value $frequency $common_re $common_im 50]
    return [list $midband [measure::leak_ratio $differential $common]]
}

foreach range {high low} {
    lassign [response cmrr_$range] midband ratio($range)
    puts [format "gain_%s_db = %.4f" $range [measure::gain_db $midband]]
}
foreach gate {p n} {
    set moved($gate) [lindex [response cmrr_shift_$gate] 1]
}

# Tunnelling pulls every gate above VCMI, so a gate current at VCMI that is not positive means
# that the search read VCMI from a transient operating point and started from the wrong level.
# Such a sample gives no CMRR. Its gains stand, because they move far less with the gates' level.
foreach gate {p n} {
    if {$figure(gate_at_vcmi_${gate}_pa) <= 0.0} {
        puts "cmrr: no figure, the gate current at VCMI reads $figure(gate_at_vcmi_${gate}_pa) pA on gate $gate"
        exit 0
    }
}

# The hold leaves each gate's level uncertain by the fit's standard error, and the leak moves
# with that level. A hold error of 1% of the gate current on one gate moves the leak referred to
# the input by 70 ppm to 85 ppm at 50 Hz, in proportion over +-2%, so 0.5% on one gate moves a
# CMRR near 70 dB (a leak of 316 ppm) by about 1 dB, and on both gates in opposite senses by about
# 2 dB. The bound grows the leak by twice the move that the fit's errors give, both gates in
# quadrature, so cmrr_db is the CMRR that holds at about 95% confidence, and cmrr_error_db says
# how much that took off.
set bound [measure::leak_bound $ratio(low) $moved(p) $moved(n) $figure(cmrr_shift_mv) \
    $figure(cmrr_level_error_p_mv) $figure(cmrr_level_error_n_mv)]
set figures {}
set error 0.0
foreach range {high low} {
    set measured [measure::cmrr_bound_db $ratio($range) 0.0]
    set held [measure::cmrr_bound_db $ratio($range) $bound]
    puts [format "cmrr_%s_db = %.2f" $range $measured]
    set error [expr {max($error, $measured - $held)}]
    lappend figures $range $held
}
puts [format "cmrr_error_db = %.2f" $error]
puts [format "cmrr_db = %.2f" [lindex [measure::lowest $figures] 1]]

# move of the low range's CMRR with one gate's level shifted, and that shift as a share of the
# gate current
set measured [measure::cmrr_bound_db $ratio(low) 0.0]
foreach gate {p n} {
    puts [format "cmrr_shift_%s_db = %.2f" $gate \
        [expr {[measure::cmrr_bound_db $moved($gate) 0.0] - $measured}]]
    puts [format "cmrr_shift_%s_pct = %.3f" $gate \
        [expr {abs($figure(cmrr_slope_${gate}_pct_mv)) * $figure(cmrr_shift_mv)}]]
}
