package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. benches lib measure.tcl]
source [file join [file dirname [info script]] .. benches model extract.tcl]

set cases [file join [file dirname [info script]] cases]
set pi [expr {acos(-1)}]

# band-pass response of the model's own shape on a sweep of 20 points a decade
proc bandpass {gain fhp f1 f2 {start 1e-3} {stop 1e7}} {
    set frequency {}
    set pairs {}
    set decades [expr {log10($stop / $start)}]
    for {set k 0} {$k <= round(20 * $decades)} {incr k} {
        set f [expr {$start * 10.0 ** ($k / 20.0)}]
        lappend frequency $f
        lappend pairs [model::cmul [list $gain 0.0] [model::shape $f $fhp $f1 $f2]]
    }
    return [list $frequency $pairs]
}

proc within {value target tolerance} {
    expr {abs($value - $target) <= $tolerance * abs($target)}
}

# sine record of amplitude and phase
proc tone {f amplitude phase {periods 5} {points 4000}} {
    set t {}
    set y {}
    set step [expr {$periods / double($f) / $points}]
    for {set i 0} {$i <= $points} {incr i} {
        set time [expr {$i * $step}]
        lappend t $time
        lappend y [expr {$amplitude * sin(2 * acos(-1) * $f * $time + $phase)}]
    }
    return [list $t $y]
}

# band-pass fit
test fit-known {gain, high-pass corner and both poles come back within 0.1%} -body {
    lassign [bandpass 100.0 2.0 1e4 3e5] frequency pairs
    lassign [model::fit_bandpass $frequency $pairs] gain fhp f1 f2
    list [within $gain 100.0 1e-3] [within $fhp 2.0 1e-3] [within $f1 1e4 1e-3] [within $f2 3e5 1e-3]
} -result {1 1 1 1}

test fit-other {a gain of 25 and other corners read as such, not as the first case} -body {
    lassign [bandpass 25.0 17.0 1.2e4 2e5] frequency pairs
    lassign [model::fit_bandpass $frequency $pairs] gain fhp f1 f2
    list [within $gain 25.0 1e-3] [within $fhp 17.0 1e-3] [within $f1 1.2e4 1e-3] [within $f2 2e5 1e-3]
} -result {1 1 1 1}

test fit-inverted {an inverted response gives a negative gain} -body {
    lassign [bandpass -50.0 2.0 1e4 3e5] frequency pairs
    within [lindex [model::fit_bandpass $frequency $pairs] 0] -50.0 1e-3
} -result 1

test fit-one-pole {a response with one upper pole fits it and leaves the second out} -body {
    lassign [bandpass 100.0 2.0 1e4 1e14] frequency pairs
    lassign [model::fit_bandpass $frequency $pairs] gain fhp f1 f2
    list [within $gain 100.0 1e-3] [within $f1 1e4 1e-3] [expr {$f2 >= 1e12}]
} -result {1 1 1}

test fit-complex-poles {an upper band with complex poles (Q of 0.6, no peaking) fails} -body {
    set frequency {}
    set pairs {}
    for {set k 0} {$k <= 200} {incr k} {
        set f [expr {1e-3 * 10.0 ** ($k / 20.0)}]
        set highpass [model::cdiv [list 0.0 [expr {$f / 2.0}]] [list 1.0 [expr {$f / 2.0}]]]
        set resonance [list [expr {1.0 - ($f / 1e4) ** 2}] [expr {$f / (0.6 * 1e4)}]]
        lappend frequency $f
        lappend pairs [model::cmul [list 100.0 0.0] [model::cdiv $highpass $resonance]]
    }
    model::fit_bandpass $frequency $pairs
} -returnCodes error -match glob -result {*complex*}

test fit-corner-below-start {a high-pass corner below the sweep's start fails} -body {
    lassign [bandpass 100.0 2.0 1e4 3e5 10.0 1e7] frequency pairs
    model::fit_bandpass $frequency $pairs
} -returnCodes error -match glob -result {*below the sweep's start*}

test fit-corner-above-end {an upper corner above the sweep's end fails} -body {
    lassign [bandpass 100.0 2.0 1e4 3e5 1e-3 5e3] frequency pairs
    model::fit_bandpass $frequency $pairs
} -returnCodes error -match glob -result {*above the sweep's end*}

test fit-garbled {a response with a value that is no number fails} -body {
    lassign [bandpass 100.0 2.0 1e4 3e5] frequency pairs
    lset pairs 100 {nan 0.0}
    model::fit_bandpass $frequency $pairs
} -returnCodes error -match glob -result {*not numeric*}

# crossing
test crossing-known {a fall from 100 to 50 between 1 and 10 Hz crosses 70.71 at 3.162 Hz, halfway in dB against log f} -body {
    format %.4f [model::crossing {0.1 1 10 100} {100 100 50 10} [expr {100 / sqrt(2)}] 1 up]
} -result 3.1623

test crossing-down {searching down from the peak finds the lower corner} -body {
    format %.4f [model::crossing {0.1 1 10 100} {50 100 100 10} [expr {100 / sqrt(2)}] 2 down]
} -result 0.3162

# response file
test response-read {columns of a response file come back as pairs} -setup {
    set path [makeFile " 1 2 3 4 5\n 10 20 30 40 50\n" response.txt]
} -body {
    set response [model::read_response $path {output second}]
    list [dict get $response frequency] [dict get $response output] [dict get $response second]
} -result {{1 10} {{2 3} {20 30}} {{4 5} {40 50}}}

test response-garbled {a field that is no number fails} -body {
    model::read_response [file join $cases model_response_garbled.txt] {output second}
} -returnCodes error -match glob -result {*not numeric*}

test response-short {a file with one response too few fails} -body {
    model::read_response [file join $cases model_response_short.txt] {output second}
} -returnCodes error -match glob -result {*3 columns, not 5*}

test response-missing {a missing file fails} -body {
    model::read_response [file join $cases no_such_response.txt] {output second}
} -returnCodes error -match glob -result {*no file*}

# ngspice log
test figures-read {name = value lines of a log are read and others skipped} -body {
    measure::require [measure::read_figures [file join $cases model_log.txt]] {second_ids_high hold_pct}
} -result {4.957E-07 0.0342}

test figures-missing-name {a figure that the log does not hold fails} -body {
    measure::require [measure::read_figures [file join $cases model_log.txt]] {hold_pct noise_total_uvrms}
} -returnCodes error -match glob -result {*noise_total_uvrms is missing*}

test figures-twice {a figure printed twice with two values fails} -body {
    measure::read_figures [file join $cases model_log_twice.txt]
} -returnCodes error -match glob -result {*second_gm_high is printed twice*}

test figures-missing-file {a missing log fails} -body {
    measure::read_figures [file join $cases no_such_log.txt]
} -returnCodes error -match glob -result {*no file*}

test log-failures {error and time-step lines of a log are reported} -body {
    llength [model::log_failures [file join $cases model_log_failed.txt]]
} -result 2

test log-clean {a clean log reports nothing} -body {
    model::log_failures [file join $cases model_log.txt]
} -result {}

# midband ratio
test ratio-known {a response of 10 times another reads 10 in its band} -body {
    model::ratio {1 10 100 1000} {{5 0} {20 10} {40 20} {0 1}} {{1 0} {2 1} {4 2} {0 1}} 5 500
} -result 10.0

test ratio-empty {a band with no point fails} -body {
    model::ratio {1 10} {{1 0} {1 0}} {{1 0} {1 0}} 100 500
} -returnCodes error -match glob -result {*no point*}

# noise fit
test noise-fit-known {white, 1/f and 1/f^2 parts come back within 0.1%} -body {
    set frequency {}
    set density {}
    for {set k 0} {$k <= 74} {incr k} {
        set f [expr {10.0 ** ($k / 20.0)}]
        lappend frequency $f
        lappend density [expr {sqrt(1.5e-15 + 2.5e-12 / $f + 1.3e-10 / ($f * $f))}]
    }
    lassign [model::fit_noise $frequency $density] white flicker shot
    list [within $white 1.5e-15 1e-3] [within $flicker 2.5e-12 1e-3] [within $shot 1.3e-10 1e-3]
} -result {1 1 1}

test noise-fit-white {a white density has no 1/f parts} -body {
    set frequency {1 10 100 1000}
    lassign [model::fit_noise $frequency {2e-8 2e-8 2e-8 2e-8}] white flicker shot
    list [within $white 4e-16 1e-6] [expr {abs($flicker) < 1e-24}] [expr {abs($shot) < 1e-24}]
} -result {1 1 1}

test noise-fit-zero {a density that is not positive fails} -body {
    model::fit_noise {1 10 100 1000} {2e-8 0 2e-8 2e-8}
} -returnCodes error -match glob -result {*not positive*}

test noise-fit-short {three points are too few for three parts} -body {
    model::fit_noise {1 10 100} {2e-8 2e-8 2e-8}
} -returnCodes error -match glob -result {*too short*}

test noise-rms-known {each part integrates as its power law} -body {
    format %.6e [model::noise_rms 1e-15 1e-12 1e-10 1.0 5000.0]
} -result [format %.6e [expr {sqrt(1e-15 * 4999.0 + 1e-12 * log(5000.0) + 1e-10 * (1.0 - 1.0 / 5000.0))}]]

# tone gain
test tone-gain-known {an output of 100 times the input reads 100} -body {
    lassign [tone 300 1e-4 0] t x
    lassign [tone 300 1e-2 0] t y
    format %.4f [model::tone_gain $t $x $y 300 0.0 5]
} -result 100.0000

test tone-gain-inverted {an inverted output reads negative} -body {
    lassign [tone 300 1e-4 0] t x
    lassign [tone 300 1e-2 $pi] t y
    format %.4f [model::tone_gain $t $x $y 300 0.0 5]
} -result -100.0000

test tone-gain-phase {a lag of 60 degrees keeps the magnitude} -body {
    lassign [tone 300 1e-4 0] t x
    lassign [tone 300 5e-3 [expr {-$pi / 3}]] t y
    format %.4f [model::tone_gain $t $x $y 300 0.0 5]
} -result 50.0000

# thd of a sampled record
proc sampled {periods per_period harmonics} {
    set values {}
    set count [expr {$periods * $per_period}]
    for {set n 0} {$n < $count} {incr n} {
        set angle [expr {2.0 * acos(-1) * $n / $per_period}]
        set value [expr {0.1 * sin($angle + 0.3)}]
        foreach {k amplitude} $harmonics {
            set value [expr {$value + $amplitude * sin($k * $angle)}]
        }
        lappend values $value
    }
    return $values
}

test sampled-thd-third {a third harmonic of 1% reads 1% and the fundamental 0.1} -body {
    lassign [model::sampled_thd [sampled 8 100 {3 1e-3}] 8] amplitude thd
    list [format %.6f $amplitude] [format %.4f $thd]
} -result {0.100000 1.0000}

test sampled-thd-second {a second harmonic of 2% reads 2%, not 1%} -body {
    format %.4f [lindex [model::sampled_thd [sampled 8 100 {2 2e-3}] 8] 1]
} -result 2.0000

test sampled-thd-pure {a pure tone reads under 1e-6 %} -body {
    expr {[lindex [model::sampled_thd [sampled 8 100 {}] 8] 1] < 1e-6}
} -result 1

test sampled-thd-short {too few samples for the harmonics fail} -body {
    model::sampled_thd [sampled 2 4 {}] 2
} -returnCodes error -match glob -result {*too few*}

test sampled-thd-garbled {a sample that is no number fails} -body {
    set values [sampled 8 100 {}]
    lset values 10 x
    model::sampled_thd $values 8
} -returnCodes error -match glob -result {*not a number*}

# model against transistors
test gain-error-worst {the worse of two ranges is taken} -body {
    format %.4f [model::gain_error_db {{100.0 100.0} {25.0 26.0}}]
} -result 0.3407

test gain-error-order {the worse is taken in the other order too} -body {
    format %.4f [model::gain_error_db {{25.0 26.0} {100.0 100.0}}]
} -result 0.3407

test gain-error-high {a model twice the transistor reads 6.02 dB} -body {
    format %.2f [model::gain_error_db {{200.0 100.0} {25.0 25.0}}]
} -result 6.02

test gain-error-sign {a model of the wrong sign fails any limit} -body {
    expr {[model::gain_error_db {{-100.0 100.0} {25.0 25.0}}] >= 100.0}
} -result 1

test gain-error-garbled {a gain that is no number fails} -body {
    model::gain_error_db {{100.0 nan} {25.0 25.0}}
} -returnCodes error -match glob -result {*not a finite nonzero number*}

test gain-error-empty {no gains fail} -body {
    model::gain_error_db {}
} -returnCodes error -match glob -result {*no gains*}

# the model itself, run by its bench on known parameters; without Icarus the exec fails the test
test model-known {gains of 100 and -25 read 99.95 and -24.99 at 300 Hz, under the 10 kHz pole, and the upper corner 9994 Hz} -setup {
    set root [file normalize [file join [file dirname [info script]] ..]]
    set folder [file join [temporaryDirectory] model_known]
    file mkdir $folder
    set here [pwd]
    cd $folder
} -body {
    set parameters {GAIN_HIGH 100.0 GAIN_LOW -25.0 GAIN_SECOND 10.0 VSAT_SECOND 0.06 FHP_HZ 2.0
        FPOLE1_HIGH_HZ 1e4 FPOLE2_HIGH_HZ 4e5 FPOLE1_LOW_HZ 1e4 FPOLE2_LOW_HZ 4e5 VCM_OUT 0.65}
    set overrides [lmap {name value} $parameters {string cat -Pmodel_tb. $name = $value}]
    exec iverilog -g2012 -s model_tb -o model_tb.vvp {*}$overrides \
        {*}[lmap path {model/sielu_channel.sv rtl/sielu_ctrl.sv benches/model/model_tb.sv} {file join $root $path}]
    exec vvp -n model_tb.vvp
    set gains {}
    foreach range {high low} {
        lassign [measure::read_columns tone_$range.txt 4] frequency t x y
        lappend gains [format %.2f [model::tone_gain $t $x $y 300.0 [lindex $t 0] 10]]
    }
    lassign [measure::read_columns sweep_high.txt 4] frequency t x y
    set points {}
    set magnitudes {}
    foreach f [lsort -real -unique $frequency] {
        set rows [lsearch -all -exact -real $frequency $f]
        set ts [lmap i $rows {lindex $t $i}]
        lappend points $f
        lappend magnitudes [expr {abs([model::tone_gain $ts [lmap i $rows {lindex $x $i}] [lmap i $rows {lindex $y $i}] \
            $f [lindex $ts 0] [expr {ceil(2e-3 * $f)}]])}]
    }
    set corner [model::crossing $points $magnitudes [expr {100.0 / sqrt(2.0)}] 0 up]
    list {*}$gains [within $corner 9994.0 0.01]
} -cleanup {
    cd $here
    file delete -force $folder
} -result {99.95 -24.99 1}

cleanupTests
