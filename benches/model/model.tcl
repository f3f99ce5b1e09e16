source [file join [file dirname [info script]] .. lib measure.tcl]
source [file join [file dirname [info script]] extract.tcl]

set root [pwd]
set work $env(SIGNOFF_DIR)

# The bench's fixtures probe the core's inner nets as in its schematic (xcore.xinput.gp). signoff
# renames such probes for its own decks only, so where the netlist holds the drawn core's flat
# extraction, whose nets are named xinput_gp, this deck takes copies renamed the same way.
proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}
set netlist [read_text $env(SIGNOFF_NETLIST)]
if {![regexp -nocase -line {^\.subckt\s+sielu_core\s} $netlist]} {
    puts stderr "model: the netlist holds no sielu_core"
    exit 1
}
set flat [expr {![regexp -nocase -line {^\s*xbias\s.*\msielu_bias\s*$} $netlist]}]
file mkdir [file join $work lib]
foreach path [glob [file join $root benches lib *.sp]] {
    set text [read_text $path]
    if {$flat} {
        regsub -all -nocase {\mxcore\.(xbias|xinput)\.} $text {xcore.\1_} text
    }
    set handle [open [file join $work lib [file tail $path]] w]
    puts -nonewline $handle $text
    close $handle
}

# transistor response at the settled gates
# One deck holds the gate search, the ac of both ranges and the noise, so the search runs once.
set deck [string map [list @HEADER@ $env(SIGNOFF_HEADER) @NETLIST@ $env(SIGNOFF_NETLIST) @ROOT@ $root @WORK@ $work @VDD@ $env(SIGNOFF_VDD)] {Sielu model extraction, ac of both ranges and input noise at the settled gates
.include @HEADER@
.include @NETLIST@
.include @WORK@/lib/amplifier.sp
.include @WORK@/lib/hold.sp

vdd vdd 0 {vdd}
vinp ep body dc 0 ac 0.5
vinn en body dc 0 ac 0.5 180
vrange range_drive 0 {vdd}
vsettle settle_drive 0 0

.control
set num_threads=1
set wr_singlescale

foreach range high low
  op
  let output_cm = (v(outp) + v(outn)) / 2
  let second_ids = @n.xgain2.xmp.nsg13_lv_pmos[ids]
  let second_gm = @n.xgain2.xmp.nsg13_lv_pmos[gm]
  echo "output_cm_$range = $&output_cm"
  echo "second_ids_$range = $&second_ids"
  echo "second_gm_$range = $&second_gm"

  * 3 uHz start puts 300 Hz on a point of the sweep
  ac dec 20 3u 3meg
  let output = v(outp) - v(outn)
  let second_input = v(x1p) - v(x1n)
  wrdata response_{$range}.txt output second_input
  alter vrange dc = 0
end

* noise in the high range, referred to vinp alone as in the noise bench, under SPARSE, because KLU
* refuses a noise analysis
alter vrange dc = @VDD@
alter vinp acmag = 1
alter vinn acmag = 0
option sparse
noise v(outp,outn) vinp dec 20 1 5k 1
set totals = $curplot
setplot previous
wrdata noise.txt inoise_spectrum
setplot $totals
let noise_total_uvrms = inoise_total * 1e6
echo "noise_total_uvrms = $&noise_total_uvrms"
.endc
.end
}]
cd $work
set handle [open extract.sp w]
puts -nonewline $handle $deck
close $handle
if {[catch {exec ngspice -b extract.sp -o extract.log 2>@1} output]} {
    puts stderr "model: ngspice failed: $output"
    exit 1
}

# model parameters from the response
proc extract {} {
    set failures [model::log_failures extract.log]
    if {[llength $failures]} {
        error "ngspice reported: [join $failures {; }]"
    }
    set figures [measure::read_figures extract.log]
    lassign [measure::require $figures {hold_pct output_cm_high second_ids_high second_gm_high noise_total_uvrms}] \
        hold_pct output_cm second_ids second_gm noise_total
    if {$second_ids <= 0.0 || $second_gm <= 0.0} {
        error "the second pair's current $second_ids A or gm $second_gm S is not positive"
    }

    set result [dict create]
    foreach range {high low} {
        set response [model::read_response response_$range.txt {output second}]
        set frequency [dict get $response frequency]
        set output [dict get $response output]
        lassign [model::fit_bandpass $frequency $output] gain fhp f1 f2
        dict set result gain_$range $gain
        dict set result fhp_$range $fhp
        dict set result fpole1_$range $f1
        dict set result fpole2_$range $f2
        # second stage over the midband, its upper poles divided out
        set flat [lmap f $frequency pair $output {
            model::cmul $pair [model::cmul [list 1.0 [expr {$f / $f1}]] [list 1.0 [expr {$f / $f2}]]]
        }]
        dict set result second_$range [model::ratio $frequency $flat [dict get $response second] \
            [expr {10.0 * $fhp}] [expr {0.1 * $f1}]]

        # transistor figures at 300 Hz, signed by the in-phase part
        lassign [measure::ac_value $frequency [lmap pair $output {lindex $pair 0}] \
            [lmap pair $output {lindex $pair 1}] 300.0] re im
        set magnitude [expr {hypot($re, $im)}]
        dict set result transistor_$range [expr {$re < 0.0 ? -$magnitude : $magnitude}]
        if {$range eq "high"} {
            set magnitudes [lmap pair $output {model::cabs $pair}]
            set start [lsearch -real -sorted -bisect $frequency 300.0]
            dict set result transistor_f3db_high [model::crossing $frequency $magnitudes \
                [expr {$magnitude / sqrt(2.0)}] $start up]
        }
    }

    lassign [measure::read_columns noise.txt 2] frequency density
    lassign [model::fit_noise $frequency $density] white flicker shot
    dict set result noise_white $white
    dict set result noise_flicker $flicker
    dict set result noise_shot $shot
    dict set result noise_fit_uvrms [expr {1e6 * [model::noise_rms $white $flicker $shot 1.0 5000.0]}]
    dict set result noise_total_uvrms $noise_total
    dict set result vsat_second [expr {2.0 * $second_ids / $second_gm}]
    dict set result vcm_out $output_cm
    dict set result hold_pct $hold_pct
    return $result
}

if {[catch {extract} extracted]} {
    puts stderr "model: extraction failed: $extracted"
    exit 1
}

# model in icarus at the same corner
# The high range's high-pass corner is the model's own, since both ranges share Cin.
set parameters [list \
    GAIN_HIGH [dict get $extracted gain_high] \
    GAIN_LOW [dict get $extracted gain_low] \
    GAIN_SECOND [dict get $extracted second_high] \
    VSAT_SECOND [dict get $extracted vsat_second] \
    FHP_HZ [dict get $extracted fhp_high] \
    FPOLE1_HIGH_HZ [dict get $extracted fpole1_high] \
    FPOLE2_HIGH_HZ [dict get $extracted fpole2_high] \
    FPOLE1_LOW_HZ [dict get $extracted fpole1_low] \
    FPOLE2_LOW_HZ [dict get $extracted fpole2_low] \
    VCM_OUT [dict get $extracted vcm_out]]
set handle [open model_parameters.txt w]
foreach {name value} [concat $parameters [list \
        NOISE_WHITE [dict get $extracted noise_white] \
        NOISE_FLICKER [dict get $extracted noise_flicker] \
        NOISE_SHOT [dict get $extracted noise_shot]]] {
    puts $handle [format "%s %.8g" $name $value]
}
close $handle

set tone_periods 10
set sweep_window 2e-3
set overrides [list -Pmodel_tb.TONE_PERIODS=$tone_periods -Pmodel_tb.SWEEP_WINDOW_S=$sweep_window]
foreach {name value} $parameters {
    lappend overrides [format "-Pmodel_tb.%s=%.10g" $name $value]
}
set sources [lmap path {model/sielu_channel.sv rtl/sielu_ctrl.sv benches/model/model_tb.sv} {file join $root $path}]
if {[catch {exec iverilog -g2012 -s model_tb -o model_tb.vvp {*}$overrides {*}$sources 2>@1} output]} {
    puts stderr "model: iverilog failed: $output"
    exit 1
}
if {[catch {exec vvp -n model_tb.vvp 2>@1} output] || [regexp -nocase {error|fatal} $output]} {
    puts stderr "model: the model run failed: $output"
    exit 1
}

# model figures from its output
proc measure_model {tone_periods sweep_window} {
    set result [dict create]
    foreach range {high low} {
        lassign [measure::read_columns tone_$range.txt 4] frequency t x y
        dict set result $range [model::tone_gain $t $x $y [lindex $frequency 0] [lindex $t 0] $tone_periods]
    }

    lassign [measure::read_columns sweep_high.txt 4] frequency t x y
    set points {}
    set gains {}
    set first 0
    set count [llength $frequency]
    for {set i 1} {$i <= $count} {incr i} {
        if {$i < $count && [lindex $frequency $i] == [lindex $frequency $first]} continue
        set f [lindex $frequency $first]
        set periods [expr {ceil($sweep_window * $f)}]
        set ts [lrange $t $first $i-1]
        lappend points $f
        lappend gains [expr {abs([model::tone_gain $ts [lrange $x $first $i-1] [lrange $y $first $i-1] \
            $f [lindex $ts 0] $periods])}]
        set first $i
    }
    dict set result f3db_high [model::crossing $points $gains [expr {abs([dict get $result high]) / sqrt(2.0)}] 0 up]
    return $result
}

if {[catch {measure_model $tone_periods $sweep_window} measured]} {
    puts stderr "model: the model's output could not be measured: $measured"
    exit 1
}

# figures
set error [model::gain_error_db [list \
    [list [dict get $measured high] [dict get $extracted transistor_high]] \
    [list [dict get $measured low] [dict get $extracted transistor_low]]]]
puts [format "gain_error_db = %.4f" $error]
foreach range {high low} {
    puts [format "model_gain_%s_db = %.4f" $range [expr {20.0 * log10(abs([dict get $measured $range]))}]]
    puts [format "transistor_gain_%s_db = %.4f" $range [expr {20.0 * log10(abs([dict get $extracted transistor_$range]))}]]
}
puts [format "model_f3db_high_hz = %.1f" [dict get $measured f3db_high]]
puts [format "transistor_f3db_high_hz = %.1f" [dict get $extracted transistor_f3db_high]]
puts [format "model_fhp_hz = %.4g" [dict get $extracted fhp_high]]
foreach range {high low} {
    puts [format "model_fpole1_%s_hz = %.1f" $range [dict get $extracted fpole1_$range]]
    puts [format "model_fpole2_%s_hz = %.1f" $range [dict get $extracted fpole2_$range]]
}
puts [format "model_vsat_second_mv = %.2f" [expr {1e3 * [dict get $extracted vsat_second]}]]
puts [format "model_noise_uvrms = %.3f" [dict get $extracted noise_fit_uvrms]]
puts [format "transistor_noise_uvrms = %.3f" [dict get $extracted noise_total_uvrms]]
puts [format "transistor_hold_pct = %.4f" [dict get $extracted hold_pct]]
