# Parameters of the channel model from the transistor ac and noise responses.
# Every proc raises an error on input it cannot read or fit, so the model bench
# fails rather than simulate a model with a guessed parameter.

namespace eval model {}

# lines of an ngspice log that void its figures
proc model::log_failures {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set failures {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)|timestep too small|singular matrix|transient op} $line]} {
            lappend failures [string trim $line]
        }
    }
    return $failures
}

# an ac response of complex columns {frequency re im ...}, as a dict of the
# frequency list and one list of {re im} pairs per named column
proc model::read_response {path names} {
    set columns [measure::read_columns $path [expr {1 + 2 * [llength $names]}]]
    set frequency [lindex $columns 0]
    set previous 0.0
    foreach f $frequency {
        if {$f <= $previous} {
            error "model: frequencies in $path do not rise from above zero"
        }
        set previous $f
    }
    set response [dict create frequency $frequency]
    set index 1
    foreach name $names {
        set pairs {}
        foreach re [lindex $columns $index] im [lindex $columns $index+1] {
            lappend pairs [list $re $im]
        }
        dict set response $name $pairs
        incr index 2
    }
    return $response
}

# complex arithmetic on {re im} pairs
proc model::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc model::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0.0} {
        error "model: division by a zero response"
    }
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

proc model::cabs {a} {
    lassign $a re im
    expr {hypot($re, $im)}
}

# response of the model's shape at f, without its gain: one high-pass corner
# and two real upper poles
proc model::shape {f fhp f1 f2} {
    set highpass [cdiv [list 0.0 [expr {$f / $fhp}]] [list 1.0 [expr {$f / $fhp}]]]
    set lowpass [cdiv {1.0 0.0} [cmul [list 1.0 [expr {$f / $f1}]] [list 1.0 [expr {$f / $f2}]]]]
    cmul $highpass $lowpass
}

# frequency at which a magnitude first falls below level, searched from the
# point index start up or down; interpolated in dB against log frequency
proc model::crossing {frequency magnitude level start direction} {
    set step [expr {$direction eq "up" ? 1 : -1}]
    set last [expr {$direction eq "up" ? [llength $frequency] - 1 : 0}]
    if {[lindex $magnitude $start] <= $level} {
        error "model: the response at [lindex $frequency $start] Hz is not above the crossing level"
    }
    for {set i $start} {$i != $last} {incr i $step} {
        set j [expr {$i + $step}]
        set m1 [lindex $magnitude $i]
        set m2 [lindex $magnitude $j]
        if {$m2 < $level} {
            set f1 [lindex $frequency $i]
            set f2 [lindex $frequency $j]
            set share [expr {log($m1 / $level) / log($m1 / $m2)}]
            return [expr {$f1 * ($f2 / $f1) ** $share}]
        }
    }
    if {$direction eq "up"} {
        error "model: the upper corner lies above the sweep's end at [lindex $frequency end] Hz"
    }
    error "model: the high-pass corner lies below the sweep's start at [lindex $frequency 0] Hz"
}

# midband gain, high-pass corner and two upper poles of a band-pass response:
# {gain fhp f1 f2}, gain signed. The corners come from the -3 dB crossings, the
# poles from a fit of the response's inverse over its upper band, and the gain
# from a projection on the fitted shape over the midband; three passes refine
# the gain that scales the other fits.
proc model::fit_bandpass {frequency pairs} {
    if {[llength $frequency] != [llength $pairs] || [llength $frequency] < 8} {
        error "model: too short a response to fit"
    }
    set magnitude {}
    foreach pair $pairs {
        lappend magnitude [cabs [measure::complex_pair $pair]]
    }
    set peak 0
    for {set i 1} {$i < [llength $magnitude]} {incr i} {
        if {[lindex $magnitude $i] > [lindex $magnitude $peak]} {
            set peak $i
        }
    }
    set peak_re [lindex $pairs $peak 0]
    if {$peak_re == 0.0} {
        error "model: the response is in quadrature at its peak"
    }
    set gain [expr {$peak_re > 0 ? [lindex $magnitude $peak] : -[lindex $magnitude $peak]}]

    for {set pass 0} {$pass < 3} {incr pass} {
        set level [expr {abs($gain) / sqrt(2.0)}]
        set lower [crossing $frequency $magnitude $level $peak down]
        set upper [crossing $frequency $magnitude $level $peak up]
        if {$upper < 100.0 * $lower} {
            error "model: corners at $lower Hz and $upper Hz leave no midband"
        }

        # poles: 1/G = 1 - f^2 P + j f S, with G the response over gain and high-pass
        set sum_p_num 0.0
        set sum_p_den 0.0
        set sum_s_num 0.0
        set sum_s_den 0.0
        foreach f $frequency pair $pairs {
            if {$f < 0.1 * $upper || $f > 2.0 * $upper} continue
            set highpass [cdiv [list 0.0 [expr {$f / $lower}]] [list 1.0 [expr {$f / $lower}]]]
            lassign [cdiv [cmul $highpass [list $gain 0.0]] $pair] re im
            set sum_p_num [expr {$sum_p_num - $f * $f * ($re - 1.0)}]
            set sum_p_den [expr {$sum_p_den + $f ** 4}]
            set sum_s_num [expr {$sum_s_num + $f * $im}]
            set sum_s_den [expr {$sum_s_den + $f * $f}]
        }
        if {$sum_p_den == 0.0} {
            error "model: no point of the response near its upper corner"
        }
        set product [expr {$sum_p_num / $sum_p_den}]
        set sum [expr {$sum_s_num / $sum_s_den}]
        set discriminant [expr {$sum * $sum - 4.0 * $product}]
        if {$sum <= 0.0} {
            error "model: the upper band fits no pole (sum $sum, product $product)"
        }
        if {abs($product) < 1e-3 * $sum * $sum} {
            # a second pole more than 1000 times the first lies beyond the sweep and is left out
            set f1 [expr {1.0 / $sum}]
            set f2 1e12
        } elseif {$product < 0.0} {
            error "model: the upper band fits no two poles (sum $sum, product $product)"
        } elseif {$discriminant < 0.0} {
            error "model: the upper poles are complex"
        } else {
            set f1 [expr {2.0 / ($sum + sqrt($discriminant))}]
            set f2 [expr {2.0 / ($sum - sqrt($discriminant))}]
        }

        # a first-order high-pass corner from the point nearest the crossing
        set nearest {}
        foreach f $frequency pair $pairs {
            if {$nearest eq "" || abs(log($f / $lower)) < abs(log([lindex $nearest 0] / $lower))} {
                set nearest [list $f $pair]
            }
        }
        lassign $nearest f pair
        set lowpass [cdiv {1.0 0.0} [cmul [list 1.0 [expr {$f / $f1}]] [list 1.0 [expr {$f / $f2}]]]]
        set ratio [expr {[cabs $pair] / (abs($gain) * [cabs $lowpass])}]
        if {$ratio >= 1.0} {
            error "model: no high-pass roll-off at $f Hz"
        }
        set fhp [expr {$f * sqrt(1.0 / ($ratio * $ratio) - 1.0)}]

        # gain: projection of the response on the shape over the midband
        set num 0.0
        set den 0.0
        foreach f $frequency pair $pairs {
            if {$f < 10.0 * $fhp || $f > 0.1 * $f1} continue
            set model [shape $f $fhp $f1 $f2]
            lassign $model mr mi
            lassign $pair re im
            set num [expr {$num + $re * $mr + $im * $mi}]
            set den [expr {$den + $mr * $mr + $mi * $mi}]
        }
        if {$den == 0.0} {
            error "model: no midband point between [expr {10.0 * $fhp}] Hz and [expr {0.1 * $f1}] Hz"
        }
        set gain [expr {$num / $den}]
    }
    return [list $gain $fhp $f1 $f2]
}

# signed midband ratio of two responses, from the points between low and high
proc model::ratio {frequency numerator denominator low high} {
    set sum 0.0
    set count 0
    foreach f $frequency top $numerator bottom $denominator {
        if {$f < $low || $f > $high} continue
        lassign [cdiv $top $bottom] re im
        set sum [expr {$sum + $re}]
        incr count
    }
    if {$count == 0} {
        error "model: no point between $low Hz and $high Hz"
    }
    return [expr {$sum / $count}]
}

# white, 1/f and 1/f^2 parts {white flicker shot} of a noise density (V/rtHz),
# in V2/Hz, V2 and V2 Hz, fitted in power with each point weighted by its own
# value, so that every frequency counts alike
proc model::fit_noise {frequency density} {
    if {[llength $frequency] != [llength $density] || [llength $frequency] < 4} {
        error "model: too short a noise spectrum to fit"
    }
    set matrix [lrepeat 3 [lrepeat 3 0.0]]
    set vector [lrepeat 3 0.0]
    foreach f $frequency value $density {
        if {![measure::finite $value] || $value <= 0.0 || $f <= 0.0} {
            error "model: noise density $value at $f Hz is not positive"
        }
        set power [expr {$value * $value}]
        set basis [list [expr {1.0 / $power}] [expr {1.0 / ($f * $power)}] [expr {1.0 / ($f * $f * $power)}]]
        for {set i 0} {$i < 3} {incr i} {
            lset vector $i [expr {[lindex $vector $i] + [lindex $basis $i]}]
            for {set j 0} {$j < 3} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + [lindex $basis $i] * [lindex $basis $j]}]
            }
        }
    }
    set parts [solve3 $matrix $vector]

    # a part that rounding leaves slightly negative, below 1e-6 of the density everywhere, is zero
    set result {}
    foreach part $parts name {white flicker shot} exponent {0 1 2} {
        if {$part < 0.0} {
            foreach f $frequency value $density {
                if {-$part / $f ** $exponent > 1e-6 * $value * $value} {
                    error "model: the noise fit gives a negative $name part ($part)"
                }
            }
            set part 0.0
        }
        lappend result $part
    }
    return $result
}

# solution of a 3 by 3 linear system by elimination with partial pivoting
proc model::solve3 {matrix vector} {
    set rows {}
    for {set i 0} {$i < 3} {incr i} {
        lappend rows [concat [lindex $matrix $i] [lindex $vector $i]]
    }
    set scale 0.0
    foreach row $rows {
        foreach value [lrange $row 0 2] {
            set scale [expr {max($scale, abs($value))}]
        }
    }
    for {set column 0} {$column < 3} {incr column} {
        set pivot $column
        for {set i $column} {$i < 3} {incr i} {
            if {abs([lindex $rows $i $column]) > abs([lindex $rows $pivot $column])} {
                set pivot $i
            }
        }
        if {abs([lindex $rows $pivot $column]) <= 1e-12 * $scale} {
            error "model: the noise spectrum spans too little to split its parts"
        }
        set swap [lindex $rows $pivot]
        lset rows $pivot [lindex $rows $column]
        lset rows $column $swap
        for {set i 0} {$i < 3} {incr i} {
            if {$i == $column} continue
            set factor [expr {[lindex $rows $i $column] / [lindex $rows $column $column]}]
            set row {}
            foreach a [lindex $rows $i] b [lindex $rows $column] {
                lappend row [expr {$a - $factor * $b}]
            }
            lset rows $i $row
        }
    }
    set result {}
    for {set i 0} {$i < 3} {incr i} {
        lappend result [expr {[lindex $rows $i 3] / [lindex $rows $i $i]}]
    }
    return $result
}

# rms of white, 1/f and 1/f^2 noise from f1 to f2
proc model::noise_rms {white flicker shot f1 f2} {
    if {$f1 <= 0.0 || $f2 <= $f1} {
        error "model: empty noise band $f1 to $f2"
    }
    expr {sqrt($white * ($f2 - $f1) + $flicker * log($f2 / $f1) + $shot * (1.0 / $f1 - 1.0 / $f2))}
}

# signed magnitude ratio of y to x at f over whole periods, the sign from the
# in-phase part
proc model::tone_gain {t x y f start periods} {
    lassign [measure::harmonic $t $x $f 1 $start $periods] xa xb
    lassign [measure::harmonic $t $y $f 1 $start $periods] ya yb
    set input [expr {hypot($xa, $xb)}]
    if {$input <= 0.0} {
        error "model: no input at $f Hz"
    }
    set gain [expr {hypot($ya, $yb) / $input}]
    if {$ya * $xa + $yb * $xb < 0.0} {
        set gain [expr {-$gain}]
    }
    return $gain
}

# worst distance in dB between model and transistor gains, given as pairs
# {model transistor}; a sign that differs reads 100 dB more
proc model::gain_error_db {pairs} {
    if {[llength $pairs] == 0} {
        error "model: no gains to compare"
    }
    set worst 0.0
    foreach pair $pairs {
        if {[llength $pair] != 2} {
            error "model: $pair is no pair of gains"
        }
        lassign $pair model transistor
        foreach gain $pair {
            if {![measure::finite $gain] || $gain == 0.0} {
                error "model: gain $gain is not a finite nonzero number"
            }
        }
        set error [expr {abs(20.0 * log10(abs($model) / abs($transistor)))}]
        if {$model * $transistor < 0.0} {
            set error [expr {$error + 100.0}]
        }
        if {$error > $worst} {
            set worst $error
        }
    }
    return $worst
}

# fundamental amplitude and THD in percent of a uniformly sampled record that
# holds exactly periods whole periods, from its DFT at each harmonic's bin
proc model::sampled_thd {values periods {last 9}} {
    set count [llength $values]
    if {$periods < 1 || $count < 2 * $last * $periods + 1} {
        error "model: $count samples are too few for $last harmonics of $periods periods"
    }
    set pi [expr {acos(-1)}]
    set amplitudes {}
    for {set harmonic 1} {$harmonic <= $last} {incr harmonic} {
        set step [expr {2.0 * $pi * $harmonic * $periods / $count}]
        set re 0.0
        set im 0.0
        set n 0
        foreach value $values {
            if {![measure::finite $value]} {
                error "model: sample $value is not a number"
            }
            set re [expr {$re + $value * cos($step * $n)}]
            set im [expr {$im - $value * sin($step * $n)}]
            incr n
        }
        lappend amplitudes [expr {2.0 * hypot($re, $im) / $count}]
    }
    set fundamental [lindex $amplitudes 0]
    if {$fundamental <= 0.0} {
        error "model: no fundamental in the record"
    }
    set power 0.0
    foreach amplitude [lrange $amplitudes 1 end] {
        set power [expr {$power + $amplitude * $amplitude}]
    }
    return [list $fundamental [expr {100.0 * sqrt($power) / $fundamental}]]
}
