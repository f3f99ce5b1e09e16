package require math::fourier
source [file join [file dirname [info script]] .. lib measure.tcl]
source [file join [file dirname [info script]] extract.tcl]

lassign $argv record parameter_file folder
if {$record ni {noise linearity}} {
    puts stderr "usage: tclsh benches/model/records.tcl noise|linearity ?model_parameters.txt? ?folder?"
    exit 2
}
set root [pwd]
if {$folder eq ""} {
    set folder [file join build model_records $record]
}
set work [file normalize $folder]
file mkdir $work

# parameters: the model's own defaults, then a model bench run's file over them
set handle [open [file join $root model sielu_channel.sv] r]
set source [read $handle]
close $handle
set parameters [dict create]
foreach {-> name value} [regexp -all -inline {parameter (?:real|int)\s+(\w+)\s*=\s*([-+0-9.eE]+)} $source] {
    dict set parameters $name $value
}
if {$parameter_file ne ""} {
    set handle [open $parameter_file r]
    foreach line [split [read $handle] \n] {
        if {[string trim $line] eq ""} continue
        lassign $line name value
        if {![dict exists $parameters $name] || ![measure::finite $value]} {
            error "records: $parameter_file gives an unknown or garbled parameter: $line"
        }
        dict set parameters $name $value
    }
    close $handle
}

set tone_hz 100.0
set overrides [list -Precord_tb.MODE=[expr {$record eq "noise" ? 0 : 1}] -Precord_tb.TONE_HZ=$tone_hz]
foreach {name value} $parameters {
    if {$name eq "STEP_S" || $name eq "RELEASE_STEP"} continue
    lappend overrides [format "-Precord_tb.%s=%.10g" $name $value]
}
set sources [lmap path {model/sielu_channel.sv rtl/sielu_ctrl.sv benches/model/record_tb.sv} {file join $root $path}]
cd $work
exec iverilog -g2012 -s record_tb -o record_tb.vvp {*}$overrides {*}$sources 2>@1
set output [exec vvp -n record_tb.vvp 2>@1]
if {[regexp -nocase {error|fatal} $output]} {
    error "records: the model run failed: $output"
}
dict with parameters {}

if {$record eq "noise"} {
    # welch estimate with hann segments of 2^16 samples at 50 kHz
    set rate 5.0e4
    set length 65536
    set samples [lindex [measure::read_columns noise_record.txt 1] 0]
    set pi [expr {acos(-1)}]
    set window {}
    set window_power 0.0
    for {set i 0} {$i < $length} {incr i} {
        set w [expr {0.5 - 0.5 * cos(2.0 * $pi * $i / $length)}]
        lappend window $w
        set window_power [expr {$window_power + $w * $w}]
    }
    set segments [expr {[llength $samples] / $length}]
    if {$segments < 4} {
        error "records: [llength $samples] samples make fewer than four segments"
    }
    set power [lrepeat [expr {$length / 2}] 0.0]
    for {set s 0} {$s < $segments} {incr s} {
        set segment [lrange $samples [expr {$s * $length}] [expr {($s + 1) * $length - 1}]]
        set mean [expr {[tcl::mathop::+ {*}$segment] / $length}]
        set windowed [lmap value $segment w $window {expr {($value - $mean) * $w}}]
        set spectrum [math::fourier::dft $windowed]
        for {set k 1} {$k < $length / 2} {incr k} {
            lassign [lindex $spectrum $k] re im
            lset power $k [expr {[lindex $power $k] + 2.0 * ($re * $re + $im * $im) / ($rate * $window_power) / $segments}]
        }
    }

    # input-referred through the model's own high-range response
    set step [expr {$rate / $length}]
    set total 0.0
    set target 0.0
    set bands {2 5 10 30 100 300 1000 3000}
    set band_values [dict create]
    for {set k 1} {$k < $length / 2} {incr k} {
        set f [expr {$k * $step}]
        set response [expr {abs($GAIN_HIGH) * [model::cabs [model::shape $f $FHP_HZ $FPOLE1_HIGH_HZ $FPOLE2_HIGH_HZ]]}]
        set density [expr {[lindex $power $k] / ($response * $response)}]
        set fit [expr {$NOISE_WHITE + $NOISE_FLICKER / $f + $NOISE_SHOT / ($f * $f)}]
        if {$f >= 1.0 && $f <= 5000.0} {
            set total [expr {$total + $density * $step}]
            set target [expr {$target + $fit * $step}]
        }
        foreach band $bands {
            if {$f >= $band / 1.4 && $f <= 1.4 * $band} {
                dict lappend band_values $band [list $density $fit]
            }
        }
    }
    set expected [model::noise_rms $NOISE_WHITE $NOISE_FLICKER $NOISE_SHOT 1.0 5000.0]
    puts [format "record_segments = %d" $segments]
    puts [format "record_noise_uvrms = %.3f" [expr {1e6 * sqrt($total)}]]
    puts [format "model_noise_uvrms = %.3f" [expr {1e6 * $expected}]]

    # the same sum of bins on the fitted density, which the coarse bins near 1 Hz do not bias
    puts [format "model_noise_bins_uvrms = %.3f" [expr {1e6 * sqrt($target)}]]
    puts [format "record_over_model_bins = %.4f" [expr {sqrt($total / $target)}]]

    # each band against the fit averaged over the same bins
    foreach band $bands {
        set measured 0.0
        set fitted 0.0
        foreach pair [dict get $band_values $band] {
            lassign $pair density fit
            set measured [expr {$measured + $density}]
            set fitted [expr {$fitted + $fit}]
        }
        puts [format "density_%s_hz_nv = %.1f against %.1f" $band [expr {1e9 * sqrt($measured / [llength [dict get $band_values $band]])}] \
            [expr {1e9 * sqrt($fitted / [llength [dict get $band_values $band]])}]]
    }
} else {
    # thd of each swing over eight whole periods, after the first
    lassign [measure::read_columns linearity_record.txt 4] swing t x y
    set step [expr {[lindex $t 1] - [lindex $t 0]}]
    set per_period [expr {round(1.0 / ($tone_hz * $step))}]
    if {abs($per_period * $tone_hz * $step - 1.0) > 1e-6} {
        error "records: a period of the tone is no whole number of samples"
    }
    set first 0
    set count [llength $swing]
    set table [open [file join $work linearity.txt] w]
    for {set i 1} {$i <= $count} {incr i} {
        if {$i < $count && [lindex $swing $i] == [lindex $swing $first]} continue
        set start [expr {$first + $per_period}]
        lassign [model::sampled_thd [lrange $y $start [expr {$start + 8 * $per_period - 1}]] 8] amplitude thd
        puts [format "swing_vpp = %.4f  thd_pct = %.4f" [expr {2.0 * $amplitude}] $thd]
        puts $table [format "%.6g %.6g" [expr {2.0 * $amplitude}] $thd]
        set first $i
    }
    close $table
}
