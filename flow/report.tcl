# openroad -exit flow/report.tcl, with CORNER (slow or fast), RESULTS_DIR, REPORTS_DIR and SOURCE_DIR set

proc fail {message} {
    puts "report: $message"
    exit 1
}

proc need {path} {
    if {![file readable $path]} {
        fail "missing $path"
    }
    return $path
}

proc marker_count {category} {
    set count [llength [$category getMarkers]]
    foreach child [$category getMarkerCategories] {
        incr count [marker_count $child]
    }
    return $count
}

proc worst_slack {corner check} {
    set delay [dict get {setup max hold min} $check]
    set paths [find_timing_paths -corner $corner -path_delay $delay -group_path_count 1 -endpoint_path_count 1]
    if {[llength $paths] == 0} {
        fail "no $check path at the $corner corner"
    }
    set worst ""
    foreach path $paths {
        set slack [get_property $path slack]
        if {$worst eq "" || $slack < $worst} {
            set worst $slack
        }
    }
    return $worst
}

set corner $env(CORNER)
set results $env(RESULTS_DIR)
set liberty [dict get {
    slow sg13g2_stdcell_slow_1p08V_125C.lib
    fast sg13g2_stdcell_fast_1p32V_m40C.lib
} $corner]

if {[catch {
    define_corners $corner
    read_liberty -corner $corner [need [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib $liberty]]
    read_db [need $results/6_final.odb]
    read_sdc [need [file join $env(SOURCE_DIR) sielu_ctrl.sdc]]
    set_propagated_clock [all_clocks]
    set_timing_derate -early 0.95
    set_timing_derate -late 1.05
    read_spef -corner $corner [need $results/6_final.spef]
} message]} {
    fail "can't load the routed design: $message"
}

# violations of the final layout
if {$corner eq "slow"} {
    set drc_file $env(REPORTS_DIR)/final_drc.rpt
    file delete $drc_file
    drt::check_drc -output_file $drc_file
    set category [[ord::get_db_block] findMarkerCategory DRC]
    if {$category eq "NULL" || ![file exists $drc_file]} {
        fail "the DRC check of 6_final.odb left no result"
    }
    set drc [marker_count $category]
    set antenna [check_antennas -report_file $env(REPORTS_DIR)/final_antennas.log]
    if {![string is integer -strict $antenna]} {
        fail "the antenna check of 6_final.odb gave no count"
    }
    puts "drc = $drc"
    puts "antenna = $antenna"
    puts "violations = [expr {$drc + $antenna}]"
}

check_setup -verbose
report_checks -corner $corner -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -corner $corner -path_delay min -format full_clock_expanded -fields {slew cap} -digits 3

foreach check {setup hold} {
    puts [format "%s_slack_%s_ns = %.3f" $check $corner [worst_slack $corner $check]]
}
