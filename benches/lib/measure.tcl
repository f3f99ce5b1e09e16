# Waveform and noise measurements for the Sielu benches. Every proc raises an
# error on input it cannot read, so a bench that feeds it garbage fails.

namespace eval measure {
    namespace export read_columns window harmonic thd_pct signed_gain \
        gain_error_db settle_time read_terms noise_split
}

# read a wrdata file into a list of columns
proc measure::read_columns {path {columns {}}} {
    if {![file readable $path]} {
        error "measure: no file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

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

# name and value of each line "name = value" that ngspice printed
proc measure::read_terms {path} {
    if {![file readable $path]} {
        error "measure: no file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set terms {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} continue
        if {![regexp {^(\S.*?)\s+=\s+(\S+)\s*$} $line -> name value]
                || ![string is double -strict $value]} {
            error "measure: $path line $number is no noise term: $line"
        }
        lappend terms $name $value
    }
    return $terms
}

# Input-referred noise by kind and by block. Only the output terms are used,
# because ngspice 45 misplaces the per-source input-referred totals; each
# output term is scaled by the total input over output ratio, so the parts add
# in power to the total.
proc measure::noise_split {terms blocks pseudo_pattern} {
    set total_in ""
    set total_out ""
    foreach {name value} $terms {
        if {$name eq "inoise_total"} { set total_in $value }
        if {$name eq "onoise_total"} { set total_out $value }
    }
    if {$total_in eq "" || $total_out eq "" || $total_out <= 0.0} {
        error "measure: no inoise_total and onoise_total among the terms"
    }
    set scale [expr {$total_in / $total_out}]

    set suffixes {
        _flicker flicker {_body 1/f noise} flicker
        _idid channel _ididedge channel
        _igig gate _igs gate _igd gate _igb gate
        _ibd junction _ibs junction _rjund thermal _rjuns thermal
        _rbulk thermal _rdrain thermal _rgate thermal _rsource thermal _rwell thermal
        {_body thermal noise} thermal
        {_end 1 resistance thermal noise} thermal {_end 2 resistance thermal noise} thermal
        {_end 1 parasitic shot noise} shot {_end 2 parasitic shot noise} shot
    }
    set kinds [dict create gate_shot 0.0 pseudo_shot 0.0 flicker 0.0 thermal 0.0 other 0.0]
    set parts [dict create]
    foreach {prefix block} $blocks {
        dict set parts $block 0.0
    }
    dict set parts electrodes 0.0
    set counted 0

    foreach {name value} $terms {
        if {![string match onoise_total_* $name]} continue
        set path [string range $name [string length onoise_total_] end]
        set term ""
        foreach {suffix kind} $suffixes {
            if {[string match *$suffix $path]} {
                set term $kind
                set path [string range $path 0 end-[string length $suffix]]
                break
            }
        }
        set power [expr {$value * $value}]

        if {$term eq ""} {
            # a device total (skipped) or a plain resistor of the testbench
            if {[string match n.* $path]} continue
            set term thermal
        }

        switch -- $term {
            gate { set kind gate_shot }
            channel {
                set kind [expr {[string match $pseudo_pattern $path] ? "pseudo_shot" : "thermal"}]
            }
            flicker { set kind flicker }
            thermal { set kind thermal }
            default { set kind other }
        }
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
        error "measure: no output noise term among the terms"
    }

    set result [dict create]
    foreach {kind power} $kinds {
        dict set result $kind [expr {sqrt($power) * $scale}]
    }
    foreach {block power} $parts {
        dict set result $block [expr {sqrt($power) * $scale}]
    }
    return $result
}
