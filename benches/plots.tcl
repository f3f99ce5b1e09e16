# Plots for the datasheet from one signoff run of signoff/sielu.toml and the model's linearity
# record: tclsh benches/plots.tcl RUN_FOLDER RECORD_FILE OUT_FOLDER
source [file join [file dirname [info script]] lib measure.tcl]

lassign $argv run record out
if {$out eq ""} {
    error "usage: tclsh benches/plots.tcl RUN_FOLDER RECORD_FILE OUT_FOLDER"
}
set data [file join build plots]
file mkdir $data $out

set corners {tt 27 1.2 slow -20 1.1 fast 85 1.3}

proc write_table {path rows} {
    set handle [open $path w]
    foreach row $rows {
        puts $handle [join $row " "]
    }
    close $handle
}

proc gnuplot {script} {
    set handle [open [file join $::data plot.gp] w]
    puts $handle $script
    close $handle
    exec gnuplot [file join $::data plot.gp]
}

# gain against frequency
set curves {}
foreach {corner temp vdd} $corners {
    foreach range {high low} {
        set point [file join $run spec ac ${corner}_temp_${temp}_vdd_${vdd}]
        lassign [measure::read_columns [file join $point ac_$range.txt] 3] frequency real imaginary
        set rows {}
        foreach f $frequency re $real im $imaginary {
            lappend rows [list $f [expr {20.0 * log10(hypot($re, $im))}]]
        }
        write_table [file join $data gain_${corner}_$range.txt] $rows
        lappend curves "'[file join $data gain_${corner}_$range.txt]' with lines title '$corner, $range range, ${vdd} V, $temp C'"
    }
}
gnuplot "set terminal pngcairo size 720,440 font ',10'
set output '[file join $out gain.png]'
set logscale x
set xrange \[1e-3:1e6\]
set yrange \[0:45\]
set grid
set xlabel 'frequency (Hz)'
set ylabel 'gain, source to ADC input (dB)'
set title 'Gain, extracted core, signoff run'
set key bottom center
plot [join $curves {, }]"

# input-referred noise density
set curves {}
foreach {corner temp} {tt 85 slow -20 fast 85} {
    set raw [measure::read_raw [file join $run spec noise ${corner}_temp_$temp noise_spectra.raw]]
    set names [dict get $raw names]
    set columns [dict get $raw columns]
    set frequency [lindex $columns [lsearch -exact $names frequency]]
    set density [lindex $columns [lsearch -exact $names inoise_spectrum]]
    set rows {}
    foreach f $frequency value $density {
        lappend rows [list $f [expr {1e9 * $value}]]
    }
    write_table [file join $data noise_$corner.txt] $rows
    lappend curves "'[file join $data noise_$corner.txt]' with lines title '$corner, $temp C'"
}
gnuplot "set terminal pngcairo size 720,440 font ',10'
set output '[file join $out noise.png]'
set logscale xy
set grid
set xlabel 'frequency (Hz)'
set ylabel 'input noise density (nV/sqrt(Hz))'
set title 'Input-referred noise, high range, extracted core, signoff run'
plot [join $curves {, }]"

# distortion against swing: the transistors' three points at each corner and the model's record
set curves {}
foreach {corner temp} {tt 85 slow -20 fast 85} {
    set rows {}
    foreach size {half {} large} {
        set name [expr {$size eq "" ? "thd_wave.txt" : "thd_wave_$size.txt"}]
        set path [file join $run spec thd ${corner}_temp_$temp $name]
        set width [expr {$size eq "" ? 4 : 2}]
        set columns [measure::read_columns $path $width]
        set time [lindex $columns 0]
        set output [lindex $columns end]
        lassign [measure::harmonic $time $output 100 1 0.02 2] cosine sine
        lappend rows [list [expr {2.0 * hypot($cosine, $sine)}] [measure::thd_pct $time $output 100 0.02 2]]
    }
    write_table [file join $data thd_$corner.txt] [lsort -real -index 0 $rows]
    lappend curves "'[file join $data thd_$corner.txt]' with linespoints title 'extracted core, $corner, $temp C'"
}
if {![file readable $record]} {
    error "plots: no model linearity record $record"
}
lappend curves "'$record' using 1:2 with lines title 'model, tt'"
gnuplot "set terminal pngcairo size 720,440 font ',10'
set output '[file join $out thd.png]'
set grid
set xlabel 'differential output swing (Vpp)'
set ylabel 'THD at 100 Hz, low range (%)'
set title 'Distortion against swing'
set key top left
plot [join $curves {, }]"
