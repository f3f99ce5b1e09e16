# Waveform and noise measurements for the Sielu benches. Every proc raises an
# error on input it cannot read, so a bench that feeds it garbage fails.

namespace eval measure {
    namespace export read_columns window harmonic thd_pct signed_gain \
        gain_error_db settle_time since crossings first_edge rises_between overlap_time logic_sequence read_terms read_raw integrate_power noise_split \
        finite complex_pair ac_value gain_db cmrr_db lowest analysis_seconds read_figures require read_text
}

# whole text of a file, or an error naming it
proc measure::read_text {path} {
    if {![file readable $path]} {
        error "measure: no file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# read a wrdata file into a list of columns
proc measure::read_columns {path {columns {}}} {
    set text [measure::read_text $path]

    set rows {}
    set width -1
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "measure: $path line $number is not numeric: $line"
            }
        }
        if {$width < 0} {
            set width [llength $fields]
        } elseif {[llength $fields] != $width} {
            error "measure: $path line $number has [llength $fields] fields, not $width"
        }
        lappend rows $fields
    }
    if {[llength $rows] < 2} {
        error "measure: $path holds fewer than two rows"
    }
    if {$columns ne "" && $width != $columns} {
        error "measure: $path has $width columns, not $columns"
    }

    set result {}
    for {set column 0} {$column < $width} {incr column} {
        set values {}
        foreach row $rows {
            lappend values [lindex $row $column]
        }
        lappend result $values
    }
    return $result
}

# samples of t and y with start <= t <= stop
proc measure::window {t y start stop} {
    if {[llength $t] != [llength $y]} {
        error "measure: time and signal differ in length"
    }
    if {$stop <= $start} {
        error "measure: empty window $start to $stop"
    }
    if {[lindex $t 0] > $start || [lindex $t end] < $stop} {
        error "measure: window $start to $stop lies outside the record [lindex $t 0] to [lindex $t end]"
    }
    set tw {}
    set yw {}
    foreach time $t value $y {
        if {$time >= $start && $time <= $stop} {
            lappend tw $time
            lappend yw $value
        }
    }
    if {[llength $tw] < 16} {
        error "measure: only [llength $tw] samples from $start to $stop"
    }
    return [list $tw $yw]
}

# cosine and sine amplitude of harmonic k of f, trapezoidal over whole periods
proc measure::harmonic {t y f k start periods} {
    set stop [expr {$start + $periods / double($f)}]
    lassign [window $t $y $start $stop] tw yw
    set omega [expr {2.0 * acos(-1) * $f * $k}]
    set a 0.0
    set b 0.0
    set previous_t {}
    foreach time $tw value $yw {
        set c [expr {$value * cos($omega * $time)}]
        set s [expr {$value * sin($omega * $time)}]
        if {$previous_t ne ""} {
            set dt [expr {$time - $previous_t}]
            set a [expr {$a + 0.5 * $dt * ($c + $previous_c)}]
            set b [expr {$b + 0.5 * $dt * ($s + $previous_s)}]
        }
        set previous_t $time
        set previous_c $c
        set previous_s $s
    }
    set span [expr {[lindex $tw end] - [lindex $tw 0]}]
    return [list [expr {2.0 * $a / $span}] [expr {2.0 * $b / $span}]]
}

# harmonics 2 to last against the fundamental, in percent
proc measure::thd_pct {t y f start periods {last 9}} {
    lassign [harmonic $t $y $f 1 $start $periods] a b
    set fundamental [expr {hypot($a, $b)}]
    if {$fundamental <= 0.0} {
        error "measure: no fundamental at $f Hz"
    }
    set power 0.0
    for {set k 2} {$k <= $last} {incr k} {
        lassign [harmonic $t $y $f $k $start $periods] a b
        set power [expr {$power + $a * $a + $b * $b}]
    }
    return [expr {100.0 * sqrt($power) / $fundamental}]
}

# sum of the analysis times that ngspice's 'rusage time' wrote, one line for
# each of the expected number of analyses
proc measure::analysis_seconds {path count} {
    set text [measure::read_text $path]

    set total 0.0
    set found 0
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        if {![regexp {^\s*Total analysis time \(seconds\)\s*=\s*(\S+)\s*$} $line -> seconds]
                || ![string is double -strict $seconds] || $seconds < 0.0} {
            error "measure: $path has a line that is no analysis time: $line"
        }
        set total [expr {$total + $seconds}]
        incr found
    }
    if {$found != $count} {
        error "measure: $path holds $found analysis times, not $count"
    }
    return $total
}

# in-phase ratio of y to x at f; negative when y is inverted
proc measure::signed_gain {t x y f start periods} {
    lassign [harmonic $t $x $f 1 $start $periods] xa xb
    lassign [harmonic $t $y $f 1 $start $periods] ya yb
    set input [expr {$xa * $xa + $xb * $xb}]
    if {$input <= 0.0} {
        error "measure: no input at $f Hz"
    }
    return [expr {($ya * $xa + $yb * $xb) / $input}]
}

# worst distance in dB of each signed gain from its target; a gain of the
# wrong sign reads 100 dB more, so it cannot pass any gain limit
proc measure::gain_error_db {gains targets_db} {
    if {[llength $gains] == 0 || [llength $gains] != [llength $targets_db]} {
        error "measure: [llength $gains] gains for [llength $targets_db] targets"
    }
    set worst 0.0
    foreach gain $gains target $targets_db {
        if {$gain == 0.0} {
            error "measure: zero gain"
        }
        set error [expr {abs(20.0 * log10(abs($gain)) - $target)}]
        if {$gain < 0.0} {
            set error [expr {$error + 100.0}]
        }
        if {$error > $worst} {
            set worst $error
        }
    }
    return $worst
}

# time after which y stays within tolerance (relative) of final
proc measure::settle_time {t y final tolerance} {
    if {[llength $t] != [llength $y] || [llength $t] < 2} {
        error "measure: no record to settle"
    }
    if {$final == 0.0} {
        error "measure: final value is zero"
    }
    set band [expr {abs($final) * $tolerance}]
    if {abs([lindex $y end] - $final) > $band} {
        error "measure: the record ends [format %.3g [lindex $y end]], outside $tolerance of $final"
    }
    set settled [lindex $t 0]
    for {set i [expr {[llength $t] - 1}]} {$i >= 0} {incr i -1} {
        if {abs([lindex $y $i] - $final) > $band} {
            set settled [lindex $t [expr {$i + 1}]]
            break
        }
    }
    return $settled
}

# the part of a record from time start on, with its time counted from start: {times values}
proc measure::since {t y start} {
    if {[llength $t] != [llength $y]} {
        error "measure: time and signal differ in length"
    }
    set times {}
    set values {}
    foreach time $t value $y {
        if {$time >= $start} {
            lappend times [expr {$time - $start}]
            lappend values $value
        }
    }
    if {[llength $times] < 2} {
        error "measure: the record ends before $start"
    }
    return [list $times $values]
}

# times where y crosses level, interpolated, each with 1 for a rise and -1 for a fall
proc measure::crossings {t y level} {
    if {[llength $t] != [llength $y] || [llength $t] < 2} {
        error "measure: no record to cross"
    }
    set result {}
    set above [expr {[lindex $y 0] > $level}]
    for {set i 1} {$i < [llength $t]} {incr i} {
        set value [lindex $y $i]
        if {($value > $level) == $above} continue
        set before [lindex $y $i-1]
        set start [lindex $t $i-1]
        set time [expr {$start + ([lindex $t $i] - $start) * ($level - $before) / ($value - $before)}]
        set above [expr {!$above}]
        lappend result [list $time [expr {$above ? 1 : -1}]]
    }
    return $result
}

# time of the first crossing of a sense (1 rise, -1 fall) after a time
proc measure::first_edge {edges sense after} {
    foreach edge $edges {
        lassign $edge at direction
        if {$direction == $sense && $at > $after} {
            return $at
        }
    }
    error "measure: no edge of sense $sense after $after"
}

# rises with start < time <= stop
proc measure::rises_between {edges start stop} {
    set count 0
    foreach edge $edges {
        lassign $edge at direction
        if {$direction == 1 && $at > $start && $at <= $stop} {
            incr count
        }
    }
    return $count
}

# time for which both signals lie above level, counting every interval that touches such a sample
proc measure::overlap_time {t a b level} {
    if {[llength $t] != [llength $a] || [llength $t] != [llength $b] || [llength $t] < 2} {
        error "measure: no record to overlap"
    }
    set total 0.0
    for {set i 1} {$i < [llength $t]} {incr i} {
        set now [expr {[lindex $a $i] > $level && [lindex $b $i] > $level}]
        set before [expr {[lindex $a $i-1] > $level && [lindex $b $i-1] > $level}]
        if {$now || $before} {
            set total [expr {$total + [lindex $t $i] - [lindex $t $i-1]}]
        }
    }
    return $total
}

# the control logic's sequence from its records: the clock edges from the release of reset to the
# end of its settle, settle pulses after that, edges with both selects open at the first range
# change, and the time with both selects closed
proc measure::logic_sequence {t sel_high sel_low settle clock reset level} {
    foreach name {sel_high sel_low settle clock reset} {
        set edges($name) [crossings $t [set $name] $level]
    }
    set release [first_edge $edges(reset) 1 [lindex $t 0]]
    set settle_end [first_edge $edges(settle) -1 $release]
    set high_off [first_edge $edges(sel_high) -1 $settle_end]
    set low_on [first_edge $edges(sel_low) 1 $settle_end]
    return [dict create \
        settle_edges [rises_between $edges(clock) $release $settle_end] \
        settle_rises_after [rises_between $edges(settle) $settle_end [lindex $t end]] \
        break_edges [rises_between $edges(clock) $high_off $low_on] \
        select_overlap [overlap_time $t $sel_high $sel_low $level]]
}

# name and value of each line "name = value" that ngspice printed
proc measure::read_terms {path} {
    set text [measure::read_text $path]
    set terms {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} continue
        if {![regexp {^(\S.*?)\s+=\s+(\S+)\s*$} $line -> name value]
                || ![string is double -strict $value]} {
            error "measure: $path line $number is no name = value line: $line"
        }
        lappend terms $name $value
    }
    return $terms
}

# vectors of an ngspice ASCII raw file, as a dict of names and columns; names
# may repeat and may hold spaces, so they stay in file order
proc measure::read_raw {path} {
    set lines [split [measure::read_text $path] \n]

    set count ""
    set points ""
    set names {}
    set index 0
    set total [llength $lines]
    while {$index < $total} {
        set line [lindex $lines $index]
        incr index
        if {[regexp {^Flags:\s*(.*)$} $line -> flags] && [string trim $flags] ne "real"} {
            error "measure: $path holds $flags data, not real"
        }
        regexp {^No\. Variables:\s*(\d+)\s*$} $line -> count
        regexp {^No\. Points:\s*(\d+)\s*$} $line -> points
        if {$line eq "Variables:"} {
            if {$count eq ""} {
                error "measure: $path gives no number of variables"
            }
            for {set k 0} {$k < $count} {incr k} {
                set fields [split [string trimleft [lindex $lines $index] " \t"] \t]
                incr index
                if {[llength $fields] < 2 || [lindex $fields 0] ne $k} {
                    error "measure: $path variable $k is garbled"
                }
                lappend names [lindex $fields 1]
            }
        }
        if {$line eq "Values:"} break
    }
    if {$count eq "" || $points eq "" || [llength $names] != $count || $line ne "Values:"} {
        error "measure: $path has no complete raw header"
    }

    set values {}
    foreach line [lrange $lines $index end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        set value [lindex $fields end]
        if {![string is double -strict $value] || [llength $fields] > 2} {
            error "measure: $path holds a garbled value line: $line"
        }
        lappend values $value
    }
    if {[llength $values] != $count * $points} {
        error "measure: $path holds [llength $values] values, not $count x $points"
    }

    set columns {}
    for {set k 0} {$k < $count} {incr k} {
        set column {}
        for {set point 0} {$point < $points} {incr point} {
            lappend column [lindex $values [expr {$point * $count + $k}]]
        }
        lappend columns $column
    }
    return [dict create names $names columns $columns]
}

# integral of a power density over frequency, each step taken as a power law
# between its ends, as ngspice integrates noise; a step with a zero end is a
# straight line
proc measure::integrate_power {frequency power} {
    if {[llength $frequency] != [llength $power] || [llength $frequency] < 2} {
        error "measure: no spectrum to integrate"
    }
    set sum 0.0
    for {set point 1} {$point < [llength $frequency]} {incr point} {
        set f1 [lindex $frequency $point-1]
        set f2 [lindex $frequency $point]
        set p1 [lindex $power $point-1]
        set p2 [lindex $power $point]
        if {$f1 <= 0.0 || $f2 <= $f1} {
            error "measure: frequencies must rise from above zero"
        }
        if {$p1 <= 0.0 || $p2 <= 0.0} {
            set sum [expr {$sum + 0.5 * ($f2 - $f1) * ($p1 + $p2)}]
            continue
        }
        set slope [expr {log($p2 / $p1) / log($f2 / $f1)}]
        if {abs($slope + 1.0) < 1e-9} {
            set sum [expr {$sum + $p1 * $f1 * log($f2 / $f1)}]
        } else {
            set sum [expr {$sum + $p1 * $f1 / ($slope + 1.0) * (($f2 / $f1) ** ($slope + 1.0) - 1.0)}]
        }
    }
    return $sum
}

# Input-referred noise by kind and by block, from the spectra of ngspice's
# noise1 plot. Each output term is divided by the gain at its own frequency
# and then integrated, so terms below the high-pass corner keep their weight.
# A device's total is skipped where its own terms are listed. At every
# frequency the parts must add up in power to the input noise density.
proc measure::noise_split {raw blocks pseudo_pattern} {
    set names [dict get $raw names]
    set columns [dict get $raw columns]
    foreach wanted {frequency inoise_spectrum onoise_spectrum} {
        set at [lsearch -exact $names $wanted]
        if {$at < 0} {
            error "measure: no $wanted among the noise vectors"
        }
        set column($wanted) [lindex $columns $at]
    }
    set frequency $column(frequency)
    set gain_sq {}
    foreach input $column(inoise_spectrum) output $column(onoise_spectrum) {
        if {$input <= 0.0} {
            error "measure: input noise density is not positive"
        }
        lappend gain_sq [expr {($output / $input) ** 2}]
    }

    set suffixes {
        {_body 1/f noise} flicker {_body thermal noise} thermal
        {_end 1 resistance thermal noise} thermal {_end 2 resistance thermal noise} thermal
        {_end 1 parasitic shot noise} other {_end 2 parasitic shot noise} other
        _flicker flicker _1overf flicker _thermal thermal
        _ididedge channel _idid channel _igig channel
        _igs gate _igd gate _igb gate _ibd other _ibs other
        _rjund thermal _rjuns thermal _rbulk thermal _rdrain thermal
        _rgate thermal _rsource thermal _rwell thermal
        _id other _rs thermal
    }
    set kinds [dict create gate_shot 0.0 pseudo_shot 0.0 flicker 0.0 thermal 0.0 other 0.0]
    set parts [dict create]
    foreach {prefix block} $blocks {
        dict set parts $block 0.0
    }
    dict set parts electrodes 0.0

    # every name that another name extends by an underscore is a total
    set totals [dict create]
    foreach name $names {
        set end [string length $name]
        while {[set end [string last _ $name $end-1]] > 0} {
            dict set totals [string range $name 0 $end-1] 1
        }
    }

    set sum_density [lrepeat [llength $frequency] 0.0]
    set counted 0
    foreach name $names values $columns {
        if {$name in {frequency inoise_spectrum onoise_spectrum}} continue
        if {![string match onoise_* $name]} {
            error "measure: unknown noise vector $name"
        }
        if {[dict exists $totals $name]} continue

        set path [string range $name [string length onoise_] end]
        set term ""
        foreach {suffix class} $suffixes {
            if {[string match *$suffix $path]} {
                set term $class
                set path [string range $path 0 end-[string length $suffix]]
                break
            }
        }
        if {$term eq ""} {
            error "measure: noise vector $name is of no known kind"
        }
        set pseudo [string match $pseudo_pattern $path]
        switch -- $term {
            channel { set kind [expr {$pseudo ? "pseudo_shot" : "thermal"}] }
            gate { set kind [expr {$pseudo ? "pseudo_shot" : "gate_shot"}] }
            default { set kind $term }
        }

        set density {}
        set summed {}
        foreach value $values gain $gain_sq previous $sum_density {
            lappend density [expr {$value ** 2 / $gain}]
            lappend summed [expr {$previous + $value ** 2 / $gain}]
        }
        set sum_density $summed
        set power [integrate_power $frequency $density]
        dict set kinds $kind [expr {[dict get $kinds $kind] + $power}]

        set owner electrodes
        foreach {prefix block} $blocks {
            if {[string match "*.$prefix.*" ".$path"]} {
                set owner $block
                break
            }
        }
        dict set parts $owner [expr {[dict get $parts $owner] + $power}]
        incr counted
    }
    if {$counted == 0} {
        error "measure: no output noise term among the vectors"
    }

    set density {}
    foreach value $column(inoise_spectrum) {
        lappend density [expr {$value ** 2}]
    }
    set total [integrate_power $frequency $density]
    foreach f $frequency sum $sum_density input $column(inoise_spectrum) {
        if {abs($sum - $input ** 2) > 0.01 * $input ** 2} {
            error "measure: the noise terms add up to [format %.4g $sum] V2/Hz at [format %g $f] Hz, not the total [format %.4g [expr {$input ** 2}]] V2/Hz"
        }
    }

    set result [dict create total [expr {sqrt($total)}]]
    foreach {kind power} $kinds {
        dict set result $kind [expr {sqrt($power)}]
    }
    foreach {block power} $parts {
        dict set result $block [expr {sqrt($power)}]
    }
    return $result
}

# true for a number that is neither nan nor infinite
proc measure::finite {value} {
    expr {[string is double -strict $value] && $value == $value && abs($value) < Inf}
}

# a complex gain {re im} of finite parts, or an error
proc measure::complex_pair {gain} {
    if {[llength $gain] != 2} {
        error "measure: gain $gain is no complex pair"
    }
    foreach part $gain {
        if {![measure::finite $part]} {
            error "measure: gain $gain is not numeric"
        }
    }
    return $gain
}

# complex value {re im} of an ac response at frequency f, which must be one
# of the analysed points
proc measure::ac_value {frequency re im f} {
    if {[llength $frequency] == 0 || [llength $frequency] != [llength $re]
            || [llength $frequency] != [llength $im]} {
        error "measure: frequency, real and imaginary parts differ in length"
    }
    foreach point $frequency real $re imaginary $im {
        if {abs($point - $f) <= 1e-6 * abs($f)} {
            return [list $real $imaginary]
        }
    }
    error "measure: no analysed point at $f Hz"
}

# magnitude in dB of a complex gain {re im}; an inverted gain, or one turned
# by 90 degrees or more, fails
proc measure::gain_db {gain} {
    lassign [measure::complex_pair $gain] re im
    if {$re <= 0.0} {
        error "measure: gain $gain is inverted or in quadrature"
    }
    return [expr {20.0 * log10(hypot($re, $im))}]
}

# differential over common-mode gain in dB, both complex {re im}
proc measure::cmrr_db {differential common} {
    return [measure::cmrr_bound_db [measure::leak_ratio $differential $common] 0.0]
}

# name and value of the lowest of a list of names and values
proc measure::lowest {figures} {
    if {[llength $figures] == 0 || [llength $figures] % 2} {
        error "measure: figures $figures are no list of names and values"
    }
    set worst {}
    foreach {name value} $figures {
        if {![measure::finite $value]} {
            error "measure: $name is $value, not a number"
        }
        if {$worst eq {} || $value < [lindex $worst 1]} {
            set worst [list $name $value]
        }
    }
    return $worst
}

# figures printed as "name = number" in an ngspice log; a name printed twice
# with different values is an error
proc measure::read_figures {path} {
    set text [measure::read_text $path]
    set figures [dict create]
    foreach line [split $text \n] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$} $line -> name value]} continue
        if {![measure::finite $value]} {
            error "measure: $name = $value in $path is not a number"
        }
        if {[dict exists $figures $name] && [dict get $figures $name] != $value} {
            error "measure: $name is printed twice in $path, as [dict get $figures $name] and $value"
        }
        dict set figures $name $value
    }
    return $figures
}

# values of the named figures, in order, or an error naming the first missing
proc measure::require {figures names} {
    set values {}
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "measure: figure $name is missing"
        }
        lappend values [dict get $figures $name]
    }
    return $values
}

# common-mode over differential gain {re im}, the leak referred to the input
proc measure::leak_ratio {differential common} {
    lassign [measure::complex_pair $differential] dre dim
    lassign [measure::complex_pair $common] cre cim
    set scale [expr {$dre * $dre + $dim * $dim}]
    if {$scale == 0.0} {
        error "measure: no differential gain"
    }
    return [list [expr {($cre * $dre + $cim * $dim) / $scale}] \
        [expr {($cim * $dre - $cre * $dim) / $scale}]]
}

# bound on a leak ratio's error: the ratio's move for a shift of each gate's level, scaled to
# that gate's standard error, the two gates in quadrature, times the coverage factor
proc measure::leak_bound {ratio moved_p moved_n shift error_p error_n {coverage 2.0}} {
    foreach value [list $shift $error_p $error_n $coverage] {
        if {![measure::finite $value]} {
            error "measure: $value is not a number"
        }
    }
    if {$shift <= 0.0} {
        error "measure: a shift of $shift gives no slope"
    }
    if {$error_p < 0.0 || $error_n < 0.0 || $coverage < 0.0} {
        error "measure: a negative error or coverage"
    }
    lassign [measure::complex_pair $ratio] re im
    lassign [measure::complex_pair $moved_p] pre pim
    lassign [measure::complex_pair $moved_n] nre nim
    set slope_p [expr {hypot($pre - $re, $pim - $im) / $shift}]
    set slope_n [expr {hypot($nre - $re, $nim - $im) / $shift}]
    return [expr {$coverage * hypot($slope_p * $error_p, $slope_n * $error_n)}]
}

# CMRR in dB from a leak ratio {re im} whose magnitude is grown by a bound
proc measure::cmrr_bound_db {ratio bound} {
    lassign [measure::complex_pair $ratio] re im
    if {![measure::finite $bound] || $bound < 0.0} {
        error "measure: bound $bound is no size"
    }
    set leak [expr {hypot($re, $im) + $bound}]
    if {$leak == 0.0} {
        error "measure: no common-mode gain"
    }
    return [expr {-20.0 * log10($leak)}]
}
