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

# noise by kind and block
set blocks {xdut.xcore.xbias bias xdut.xcore.xinput input xdut.xgain2 gain2 xdut.xbuffer buffer xdut logic}

test noise-kinds {output terms split by kind, scaled to the input} -body {
    set split [measure::noise_split [measure::read_terms [file join $cases noise_terms.txt]] $blocks *.xpseudo*]
    set result {}
    foreach kind {flicker thermal gate_shot pseudo_shot} {
        lappend result $kind [format %.3f [expr {1e6 * [dict get $split $kind]}]]
    }
    set result
} -result {flicker 1.200 thermal 0.671 gate_shot 0.900 pseudo_shot 1.200}

test noise-blocks {output terms split by block, bench resistors as electrodes} -body {
    set split [measure::noise_split [measure::read_terms [file join $cases noise_terms.txt]] $blocks *.xpseudo*]
    set result {}
    foreach block {input gain2 electrodes bias} {
        lappend result $block [format %.3f [expr {1e6 * [dict get $split $block]}]]
    }
    set result
} -result {input 1.985 gain2 0.400 electrodes 0.200 bias 0.000}

test noise-garbled {a value that is no number fails} -body {
    measure::read_terms [file join $cases noise_terms_garbled.txt]
} -returnCodes error -match glob -result {*no noise term*}

test noise-no-total {terms without the totals fail} -body {
    measure::noise_split {onoise_total_r1 1e-6} $blocks *.xpseudo*
} -returnCodes error -match glob -result {*no inoise_total*}

cleanupTests
