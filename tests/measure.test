package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. benches lib measure.tcl]

set cases [file join [file dirname [info script]] cases]
set pi [expr {acos(-1)}]

# sampled sine record: amplitude, phase and optional harmonics {k amplitude}
proc tone {f amplitude phase {harmonics {}} {periods 5} {points 4000}} {
    set t {}
    set y {}
    set step [expr {$periods / double($f) / $points}]
    for {set i 0} {$i <= $points} {incr i} {
        set time [expr {$i * $step}]
        set value [expr {$amplitude * sin(2 * acos(-1) * $f * $time + $phase)}]
        foreach {k a} $harmonics {
            set value [expr {$value + $a * sin(2 * acos(-1) * $k * $f * $time)}]
        }
        lappend t $time
        lappend y $value
    }
    return [list $t $y]
}

# columns
test columns-read {two columns come back as two lists} -setup {
    set path [makeFile "0 1.5\n1e-3 2.5\n2e-3 3.5\n" wave.txt]
} -body {
    measure::read_columns $path 2
} -result {{0 1e-3 2e-3} {1.5 2.5 3.5}}

test columns-garbled {a field that is no number fails} -body {
    measure::read_columns [file join $cases wave_garbled.txt]
} -returnCodes error -match glob -result {*not numeric*}

test columns-missing {a missing file fails} -body {
    measure::read_columns [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {*no file*}

test columns-width {a record of the wrong width fails} -setup {
    set path [makeFile "0 1 2\n1 2 3\n" wide.txt]
} -body {
    measure::read_columns $path 2
} -returnCodes error -match glob -result {*3 columns, not 2*}

# harmonic distortion
test thd-one-percent {a third harmonic of 1% reads 1%} -body {
    lassign [tone 100 1.0 0 {3 0.01}] t y
    format %.4f [measure::thd_pct $t $y 100 0.0 5]
} -result 1.0000

test thd-two-percent {a second harmonic of 2% reads 2%, not 1%} -body {
    lassign [tone 100 0.5 0 {2 0.01}] t y
    format %.4f [measure::thd_pct $t $y 100 0.0 5]
} -result 2.0000

test thd-pure {a pure tone reads under 0.001%} -body {
    lassign [tone 100 0.3 0.4] t y
    expr {[measure::thd_pct $t $y 100 0.0 5] < 1e-3}
} -result 1

test thd-outside {a window beyond the record fails} -body {
    lassign [tone 100 1.0 0] t y
    measure::thd_pct $t $y 100 0.02 5
} -returnCodes error -match glob -result {*outside the record*}

# analysis time
test time-sum {five analyses of 4.5 s to 10 s add up to 42 s} -body {
    measure::analysis_seconds [file join $cases thd_time.txt] 5
} -result 42.0

test time-count {a run that wrote five times where four were expected fails} -body {
    measure::analysis_seconds [file join $cases thd_time.txt] 4
} -returnCodes error -match glob -result {*5 analysis times, not 4*}

test time-garbled {a line without its number fails} -body {
    measure::analysis_seconds [file join $cases thd_time_garbled.txt] 5
} -returnCodes error -match glob -result {*no analysis time*}

test time-missing {a missing file fails} -body {
    measure::analysis_seconds [file join $cases no_such_time.txt] 5
} -returnCodes error -match glob -result {*no file*}

# signed gain
test gain-positive {an output of 100 times the input reads 100} -body {
    lassign [tone 100 1e-3 0] t x
    lassign [tone 100 0.1 0] t y
    format %.3f [measure::signed_gain $t $x $y 100 0.0 5]
} -result 100.000

test gain-inverted {an inverted output reads negative} -body {
    lassign [tone 100 1e-3 0] t x
    lassign [tone 100 0.1 $pi] t y
    format %.3f [measure::signed_gain $t $x $y 100 0.0 5]
} -result -100.000

test gain-phase {a lag of 60 degrees halves the in-phase gain} -body {
    lassign [tone 100 1e-3 0] t x
    lassign [tone 100 0.1 [expr {-$pi / 3}]] t y
    format %.2f [measure::signed_gain $t $x $y 100 0.0 5]
} -result 50.00

# gain error, worst of the ranges
test error-worst-first {the worse range is found when it comes first} -body {
    format %.3f [measure::gain_error_db {112.2018 25.1189} {40 28}]
} -result 1.000

test error-worst-second {the worse range is found when it comes second} -body {
    format %.3f [measure::gain_error_db {100.0 28.1838} {40 28}]
} -result 1.000

test error-sign {a gain of the wrong sign cannot pass} -body {
    expr {[measure::gain_error_db {100.0 -25.1189} {40 28}] > 100}
} -result 1

test error-count {a missing range fails} -body {
    measure::gain_error_db {100.0} {40 28}
} -returnCodes error -match glob -result {*1 gains for 2 targets*}

# settling
test settle-exponential {a rise with tau 10 us settles to 2% at tau ln 50} -body {
    set t {}
    set y {}
    for {set i 0} {$i <= 20000} {incr i} {
        lappend t [expr {$i * 1e-8}]
        lappend y [expr {1e-6 * (1 - exp(-$i * 1e-8 / 1e-5))}]
    }
    format %.2f [expr {1e6 * [measure::settle_time $t $y 1e-6 0.02]}]
} -result 39.13

test settle-never {a record that ends away from the final value fails} -body {
    measure::settle_time {0 1 2 3} {0 0 0 1e-9} 1e-6 0.02
} -returnCodes error -match glob -result {*outside*}

test crossings-edges {a pulse rises at 1.5 and falls at 3.625} -body {
    lmap crossing [measure::crossings {0 1 2 3 4 5} {0 0 1 1 0.2 0} 0.5] {
        format "%.3f %d" {*}$crossing
    }
} -result {{1.500 1} {3.625 -1}}

test crossings-flat {a record that stays on one side has no crossing} -body {
    measure::crossings {0 1 2} {1 2 3} 0.5
} -result {}

test crossings-sign {a fall first comes back as -1} -body {
    lindex [measure::crossings {0 1 2} {1 0 1} 0.5] 0 1
} -result -1

test crossings-mismatch {time and signal of different lengths fail} -body {
    measure::crossings {0 1 2} {0 1} 0.5
} -returnCodes error -match glob -result {*no record*}

test first-edge {the first fall after 2 is at 5} -body {
    measure::first_edge {{1 1} {2 -1} {4 1} {5 -1}} -1 2
} -result 5

test first-edge-none {no rise after the last one fails} -body {
    measure::first_edge {{1 1} {2 -1}} 1 1
} -returnCodes error -match glob -result {*no edge*}

test rises-between {two rises lie in (1, 5], the one at 1 does not} -body {
    measure::rises_between {{1 1} {2 -1} {3 1} {4 -1} {5 1} {6 -1} {7 1}} 1 5
} -result 2

test overlap-none {selects that take turns never overlap} -body {
    measure::overlap_time {0 1 2 3 4} {1 1 0 0 0} {0 0 0 1 1} 0.5
} -result 0.0

test overlap-some {both high from 2 to 3 counts its two intervals} -body {
    measure::overlap_time {0 1 2 3 4} {1 1 1 0 0} {0 0 1 1 1} 0.5
} -result 2.0

test overlap-mismatch {records of different lengths fail} -body {
    measure::overlap_time {0 1 2} {1 1 1} {1 1} 0.5
} -returnCodes error -match glob -result {*no record*}

# logic records sampled every 0.5 of a unit clock: reset released at 1.25, settle ends at the
# third edge after it, high range off at 6.25 and low range on at 7.25
proc logic_case {{low_on 7.25} {settle_again {}}} {
    set t {}
    foreach name {clock reset settle sel_high sel_low} {set $name {}}
    for {set i 0} {$i <= 24} {incr i} {
        set time [expr {0.5 * $i}]
        lappend t $time
        lappend clock [expr {($i % 2) ? 1.0 : 0.0}]
        lappend reset [expr {$time > 1.25 ? 1.0 : 0.0}]
        set pulse [expr {$settle_again ne "" && $time > [lindex $settle_again 0] && $time < [lindex $settle_again 1]}]
        lappend settle [expr {($time < 4.75 || $pulse) ? 1.0 : 0.0}]
        lappend sel_high [expr {$time < 6.25 ? 1.0 : 0.0}]
        lappend sel_low [expr {$time > $low_on ? 1.0 : 0.0}]
    }
    return [list $t $sel_high $sel_low $settle $clock $reset]
}

test logic-sequence {three edges of settle, one edge of break, no overlap} -body {
    measure::logic_sequence {*}[logic_case] 0.5
} -result {settle_edges 3 settle_rises_after 0 break_edges 1 select_overlap 0.0}

test logic-overlap {a low range closed before the high range opens overlaps, every interval
        that touches a sample with both high counted} -body {
    dict get [measure::logic_sequence {*}[logic_case 5.25] 0.5] select_overlap
} -result 1.5

test logic-settle-again {a settle pulse after the first one is counted} -body {
    dict get [measure::logic_sequence {*}[logic_case 7.25 {8.2 9.2}] 0.5] settle_rises_after
} -result 1

test since-shift {the record from 2 s on, its time counted from 2 s} -body {
    measure::since {0 1 2 3 4} {5 6 7 8 9} 2
} -result {{0 1 2} {7 8 9}}

test since-mismatch {time and signal of different lengths fail} -body {
    measure::since {0 1 2} {5 6} 1
} -returnCodes error -match glob -result {*differ in length*}

test since-late {a start after the record fails} -body {
    measure::since {0 1 2} {5 6 7} 2.5
} -returnCodes error -match glob -result {*ends before*}

# noise by kind and block
# The spectra case is a table, one vector a line; raw_case writes it as an ngspice ASCII raw
# file in the test directory. edit is a command run on the list of value lines before they
# are written, to make the garbled and short variants.
proc raw_case {name {edit {}}} {
    set vectors {}
    set f [open [file join $::cases noise_spectra.txt]]
    foreach line [split [read $f] \n] {
        if {$line eq {} || [string index $line 0] eq "#"} continue
        lassign [split $line \t] vector values
        lappend vectors $vector $values
    }
    close $f
    set count [llength [lindex $vectors 1]]
    set lines [list "Title: noise spectra case" "Date: none" "Plotname: Noise Spectral Density Curves" \
        "Flags: real" "No. Variables: [expr {[llength $vectors] / 2}]" "No. Points: $count" "Variables:"]
    set index 0
    foreach {vector values} $vectors {
        lappend lines "\t$index\t$vector\tvoltage-density"
        incr index
    }
    lappend lines "Values:"
    set values {}
    for {set point 0} {$point < $count} {incr point} {
        set first 1
        foreach {vector column} $vectors {
            set value [format %.12e [lindex $column $point]]
            lappend values [expr {$first ? " $point\t$value" : "\t$value"}]
            set first 0
        }
    }
    if {$edit ne {}} {
        set values [{*}$edit $values]
    }
    return [makeFile [join [concat $lines $values] \n] $name]
}
proc garble {values} {
    lset values 12 "\tnan-ish"
    return $values
}
proc shorten {values} {
    return [lrange $values 0 end-4]
}

set blocks {xdut.xcore.xbias bias xdut.xcore.xinput input xdut.xgain2 gain2 xdut.xbuffer buffer xdut logic}

test noise-kinds {terms referred at their own frequency and split by kind} -body {
    set split [measure::noise_split [measure::read_raw [raw_case noise_spectra.raw]] $blocks *.xpseudo*]
    set result {}
    foreach kind {flicker thermal gate_shot pseudo_shot total} {
        lappend result $kind [format %.3f [expr {1e6 * [dict get $split $kind]}]]
    }
    set result
} -result {flicker 1.732 thermal 2.121 gate_shot 1.225 pseudo_shot 1.414 total 3.245}

test noise-blocks {terms split by block, device totals skipped, bench resistors as electrodes} -body {
    set split [measure::noise_split [measure::read_raw [raw_case noise_spectra.raw]] $blocks *.xpseudo*]
    set result {}
    foreach block {input gain2 electrodes bias} {
        lappend result $block [format %.3f [expr {1e6 * [dict get $split $block]}]]
    }
    set result
} -result {input 2.915 gain2 0.707 electrodes 1.414 bias 0.000}

test integrate-flicker {1/f from 1 Hz to 10 Hz integrates to ln 10} -body {
    format %.6f [measure::integrate_power {1 10} {1.0 0.1}]
} -result 2.302585

test integrate-steep {1/f2 from 1 Hz to 2 Hz integrates to 0.5, not to the straight line's 0.625} -body {
    format %.6f [measure::integrate_power {1 2} {1.0 0.25}]
} -result 0.500000

test integrate-zero-end {a step with a zero end is a straight line} -body {
    format %.3f [measure::integrate_power {1 3} {0.0 2.0}]
} -result 2.000

test integrate-falling-frequency {frequencies that do not rise fail} -body {
    measure::integrate_power {2 1} {1.0 1.0}
} -returnCodes error -match glob -result {*must rise*}

test noise-garbled {a value that is no number fails} -body {
    measure::read_raw [raw_case noise_spectra_garbled.raw garble]
} -returnCodes error -match glob -result {*garbled value*}

test noise-short {a file with fewer values than its header fails} -body {
    measure::read_raw [raw_case noise_spectra_short.raw shorten]
} -returnCodes error -match glob -result {*not 17 x 3*}

test noise-missing {no file fails} -body {
    measure::read_raw [file join $cases no_such.raw]
} -returnCodes error -match glob -result {*no file*}

test noise-no-spectrum {vectors without the output spectrum fail} -body {
    measure::noise_split {names {frequency inoise_spectrum onoise_r1} columns {{1 2} {1e-6 1e-6} {1e-4 1e-4}}} $blocks *.xpseudo*
} -returnCodes error -match glob -result {*no onoise_spectrum*}

test noise-unbalanced {terms that do not add up to the total fail} -body {
    measure::noise_split {names {frequency inoise_spectrum onoise_spectrum onoise_r1_thermal}
        columns {{1 2} {1e-6 1e-6} {1e-4 1e-4} {5e-5 5e-5}}} $blocks *.xpseudo*
} -returnCodes error -match glob -result {*add up*}

test noise-unknown-term {a term of no known kind fails} -body {
    measure::noise_split {names {frequency inoise_spectrum onoise_spectrum onoise_r1_mystery}
        columns {{1 2} {1e-6 1e-6} {1e-4 1e-4} {1e-4 1e-4}}} $blocks *.xpseudo*
} -returnCodes error -match glob -result {*no known kind*}

test noise-junction {a junction diode's shot noise counts as other and its series resistance as thermal} -body {
    set split [measure::noise_split {names {frequency inoise_spectrum onoise_spectrum onoise_d.xwellp.douter
            onoise_d.xwellp.douter_id onoise_d.xwellp.douter_rs onoise_d.xwellp.douter_1overf}
        columns {{1 2} {1e-6 1e-6} {1e-4 1e-4} {1e-4 1e-4} {8e-5 8e-5} {6e-5 6e-5} {0 0}}} $blocks *.xpseudo*]
    set result {}
    foreach kind {other thermal gate_shot flicker} {
        lappend result $kind [format %.3f [expr {1e6 * [dict get $split $kind]}]]
    }
    set result
} -result {other 0.800 thermal 0.600 gate_shot 0.000 flicker 0.000}

test noise-junction-unknown {a junction term of no known kind fails} -body {
    measure::noise_split {names {frequency inoise_spectrum onoise_spectrum onoise_d.xwellp.douter_ix}
        columns {{1 2} {1e-6 1e-6} {1e-4 1e-4} {1e-4 1e-4}}} $blocks *.xpseudo*
} -returnCodes error -match glob -result {*no known kind*}

# name = value lines
test terms-read {names and values of a printed list} -body {
    set terms [measure::read_terms [file join $cases noise_terms.txt]]
    list [llength $terms] [lindex $terms 0] [lindex $terms 1]
} -result {26 inoise_total 2.000000e-06}

test terms-garbled {a value that is no number fails} -body {
    measure::read_terms [file join $cases noise_terms_garbled.txt]
} -returnCodes error -match glob -result {*no name = value line*}

# ac response, gain and common-mode rejection
test ac-value-point {the value at an analysed frequency comes back} -body {
    lassign [measure::read_columns [file join $cases cmrr_ac.txt] 5] frequency re im
    measure::ac_value $frequency $re $im 300
} -result {1.9200000000e+02 5.6000000000e+01}

test ac-value-first {the first analysed point is found too} -body {
    lassign [measure::read_columns [file join $cases cmrr_ac.txt] 5] frequency re im
    measure::ac_value $frequency $re $im 50
} -result {6.0000000000e+01 8.0000000000e+01}

test ac-value-between {a frequency between the analysed points fails} -body {
    lassign [measure::read_columns [file join $cases cmrr_ac.txt] 5] frequency re im
    measure::ac_value $frequency $re $im 75
} -returnCodes error -match glob -result {*no analysed point at 75 Hz*}

test ac-value-length {columns of unequal length fail} -body {
    measure::ac_value {50 100} {1 2} {0} 50
} -returnCodes error -match glob -result {*differ in length*}

test ac-short {a response without its common-mode imaginary part fails} -body {
    measure::read_columns [file join $cases cmrr_ac_short.txt] 5
} -returnCodes error -match glob -result {*4 columns, not 5*}

test gain-db-magnitude {a gain of 60 + 80j reads 40 dB} -body {
    format %.4f [measure::gain_db {60 80}]
} -result 40.0000

test gain-db-double {twice that gain reads 6.02 dB more} -body {
    format %.4f [measure::gain_db {192 56}]
} -result 46.0206

test gain-db-inverted {an inverted gain fails} -body {
    measure::gain_db {-100 5}
} -returnCodes error -match glob -result {*inverted or in quadrature*}

test gain-db-garbled {a gain that is no complex pair fails} -body {
    measure::gain_db {100}
} -returnCodes error -match glob -result {*no complex pair*}

test gain-db-text {a part that is no number fails} -body {
    measure::gain_db {100 x}
} -returnCodes error -match glob -result {*not numeric*}

test gain-db-nan {a part that is nan fails} -body {
    measure::gain_db {nan 1}
} -returnCodes error -match glob -result {*not numeric*}

test cmrr-known {100 against 0.01 reads 80 dB} -body {
    format %.2f [measure::cmrr_db {60 80} {0.006 -0.008}]
} -result 80.00

test cmrr-swapped {swapped gains read negative} -body {
    format %.2f [measure::cmrr_db {0.006 -0.008} {60 80}]
} -result -80.00

test cmrr-case {the case file reads 80 dB at 50 Hz, not the 86 dB of its 300 Hz gain} -body {
    lassign [measure::read_columns [file join $cases cmrr_ac.txt] 5] frequency dre dim cre cim
    format %.2f [measure::cmrr_db [measure::ac_value $frequency $dre $dim 50] \
        [measure::ac_value $frequency $cre $cim 50]]
} -result 80.00

test cmrr-no-leak {a zero common-mode gain fails} -body {
    measure::cmrr_db {60 80} {0 0}
} -returnCodes error -match glob -result {*no common-mode gain*}

test cmrr-garbled {a common-mode gain that is no pair fails} -body {
    measure::cmrr_db {60 80} {0.01}
} -returnCodes error -match glob -result {*no complex pair*}

test lowest-second {the lower figure is found when it comes second} -body {
    measure::lowest {high 76.91 low 66.78}
} -result {low 66.78}

test lowest-first {the lower figure is found when it comes first} -body {
    measure::lowest {high 66.78 low 76.91}
} -result {high 66.78}

test lowest-garbled {a value that is no number fails} -body {
    measure::lowest {high 76.91 low nan}
} -returnCodes error -match glob -result {*not a number*}

test lowest-odd {a name without a value fails} -body {
    measure::lowest {high 76.91 low}
} -returnCodes error -match glob -result {*no list of names and values*}

# leak ratio and its bound from the held gates
test leak-ratio-known {0.006 - 0.008j against 60 + 80j reads -2.8e-5 - 9.6e-5j} -body {
    lassign [measure::leak_ratio {60 80} {0.006 -0.008}] re im
    format "%.3e %.3e" $re $im
} -result {-2.800e-05 -9.600e-05}

test leak-ratio-sign {an inverted common mode turns the ratio round} -body {
    lassign [measure::leak_ratio {100 0} {0 -0.01}] re im
    format "%.1e %.1e" $re $im
} -result {0.0e+00 -1.0e-04}

test leak-ratio-no-gain {a zero differential gain fails} -body {
    measure::leak_ratio {0 0} {0.01 0}
} -returnCodes error -match glob -result {*no differential gain*}

test leak-bound-known {moves of 5e-5 and 1e-4 for 0.5 mV, errors of 0.1 mV and 0.2 mV, twice in quadrature} -body {
    format %.4e [measure::leak_bound {1e-4 0} {1.5e-4 0} {1e-4 1e-4} 0.5 0.1 0.2]
} -result 8.2462e-05

test leak-bound-gates {the same moves on the other gates pair with the other errors} -body {
    format %.4e [measure::leak_bound {1e-4 0} {1e-4 1e-4} {1.5e-4 0} 0.5 0.1 0.2]
} -result 5.6569e-05

test leak-bound-coverage {one standard error gives half of two} -body {
    format %.4e [measure::leak_bound {1e-4 0} {1.5e-4 0} {1e-4 1e-4} 0.5 0.1 0.2 1.0]
} -result 4.1231e-05

test leak-bound-no-shift {a zero shift fails} -body {
    measure::leak_bound {1e-4 0} {1.5e-4 0} {1e-4 1e-4} 0 0.1 0.2
} -returnCodes error -match glob -result {*gives no slope*}

test leak-bound-negative {a negative level error fails} -body {
    measure::leak_bound {1e-4 0} {1.5e-4 0} {1e-4 1e-4} 0.5 -0.1 0.2
} -returnCodes error -match glob -result {*negative error*}

test leak-bound-garbled {a moved ratio that is no pair fails} -body {
    measure::leak_bound {1e-4 0} {1.5e-4} {1e-4 1e-4} 0.5 0.1 0.2
} -returnCodes error -match glob -result {*no complex pair*}

test cmrr-bound-none {a leak of 1e-4 with no bound reads 80 dB} -body {
    format %.2f [measure::cmrr_bound_db {6e-5 8e-5} 0.0]
} -result 80.00

test cmrr-bound-doubled {a bound as large as the leak takes 6.02 dB off} -body {
    format %.2f [measure::cmrr_bound_db {6e-5 -8e-5} 1e-4]
} -result 73.98

test cmrr-bound-negative {a negative bound fails} -body {
    measure::cmrr_bound_db {6e-5 8e-5} -1e-5
} -returnCodes error -match glob -result {*no size*}

test cmrr-bound-nothing {no leak and no bound fails} -body {
    measure::cmrr_bound_db {0 0} 0.0
} -returnCodes error -match glob -result {*no common-mode gain*}

# figures of a run log
test figures-known {a figure among foreign lines is read} -body {
    measure::require [measure::read_figures [file join $cases cmrr_log.txt]] cmrr_level_error_p_mv
} -result 0.0958075

test figures-other {a name that only ends like another is not taken} -body {
    measure::require [measure::read_figures [file join $cases cmrr_log.txt]] hold_pct
} -result 1.61862

test figures-missing {a figure the run did not print fails} -body {
    measure::require [measure::read_figures [file join $cases cmrr_log.txt]] cmrr_shift_mv
} -returnCodes error -match glob -result {*cmrr_shift_mv is missing*}

test figures-nan {a figure printed as nan fails} -body {
    measure::read_figures [file join $cases cmrr_log_nan.txt]
} -returnCodes error -match glob -result {*not a number*}

cleanupTests
