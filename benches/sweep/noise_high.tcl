# usage: tclsh benches/sweep/noise_high.tcl ?-out folder? ?-hold deck? ?-collect? grid ?point ...?

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root benches lib measure.tcl]

set work [file join $root build attempts noise_high]
set hold [file join $root benches lib hold.sp]
set reread 0
set grid ""
set selected {}
for {set index 0} {$index < $argc} {incr index} {
    set argument [lindex $argv $index]
    if {$argument eq "-out"} {
        incr index
        set work [file normalize [lindex $argv $index]]
    } elseif {$argument eq "-collect"} {
        set reread 1
    } elseif {$argument eq "-hold"} {
        incr index
        set hold [file normalize [lindex $argv $index]]
    } elseif {$grid eq ""} {
        set grid $argument
    } else {
        lappend selected $argument
    }
}
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set env(PDK) ihp-sg13g2
set kit [file join $env(PDK_ROOT) $env(PDK)]
set models [file join $kit libs.tech ngspice models]

# drawn design
# cells: Cin cells of 64.5 um a side
# unit: pair unit as finger width (um), fingers and length (um); units: pair units a side
# tail: tail source units, each 0.5 uA at tt, with RD and the ladder scaled to keep the drain level
# pseudo: pseudo-resistor as units in series, branches in parallel, device W and L (um), well
#   (gate: every well on the gate node; own: each unit's well on its upper node), and optionally
#   forward for the forward device of each unit alone
# bias: 1 gives the bias pair's units the pair unit too
# vcmi: rseg11 elements in the VCMI replica load
set drawn {cells 16 unit {11 10 2} units 2 tail 4 pseudo {1 2 3 60 gate} bias 0 vcmi 4}

# Cin stays inside the MIM budget from attempt 2 on (20 cells a side at most).
set grids {
    attempt1 {
        base        {}
        cin300      {cells 48}
        cin1000     {cells 160}
        cin2000     {cells 320}
        l4          {cells 160 unit {11 10 4}}
        s2          {cells 160 unit {11 20 4}}
        s3          {cells 160 unit {11 30 6}}
        s2u8        {cells 160 unit {11 20 4} tail 8}
        s2u16       {cells 160 unit {11 20 4} tail 16}
        l4u16c2     {cells 320 unit {11 10 4} tail 16}
        s2u16c2     {cells 320 unit {11 20 4} tail 16}
        s2c15       {cells 240 unit {11 20 4}}
        s2c2        {cells 320 unit {11 20 4}}
        s2u8c2      {cells 320 unit {11 20 4} tail 8}
        s2l6c2      {cells 320 unit {11 20 6}}
    }
    attempt2 {
        base        {}
        c20         {cells 20}
        fwd         {cells 20 pseudo {1 2 1 20 gate forward}}
        b1          {cells 20 pseudo {1 1 1 20 gate}}
        l40         {cells 20 pseudo {1 2 1 40 gate}}
        w2l40       {cells 20 pseudo {1 2 2 40 gate}}
        w3l60       {cells 20 pseudo {1 2 3 60 gate}}
        w4l80       {cells 20 pseudo {1 2 4 80 gate}}
        k2          {cells 20 pseudo {2 2 1 20 own}}
        k2g         {cells 20 pseudo {2 2 1 20 gate}}
        k3          {cells 20 pseudo {3 2 1 20 own}}
    }
    attempt3 {
        c20         {cells 20}
        t2          {cells 20 tail 2}
        t8          {cells 20 tail 8}
        h1          {cells 20 unit {11 5 1}}
        h1t2        {cells 20 unit {11 5 1} tail 2}
        h2b         {cells 20 unit {11 5 2} bias 1}
        w5l4b       {cells 20 unit {11 5 4} bias 1}
        w5l4t2b     {cells 20 unit {11 5 4} tail 2 bias 1}
        l4b         {cells 20 unit {11 10 4} bias 1}
        l4t2b       {cells 20 unit {11 10 4} tail 2 bias 1}
        s2          {cells 20 unit {11 20 4}}
        h1p40       {cells 20 unit {11 5 1} pseudo {1 2 1 40 gate}}
        h1p2l80     {cells 20 unit {11 5 1} pseudo {1 2 2 80 gate}}
        h1t2p60     {cells 20 unit {11 5 1} tail 2 pseudo {1 2 1 60 gate}}
        h1t2p80     {cells 20 unit {11 5 1} tail 2 pseudo {1 2 1 80 gate}}
        h1t2p2l160  {cells 20 unit {11 5 1} tail 2 pseudo {1 2 2 160 gate}}
    }
}

# each point runs the noise bench at every corner and both temperature ends, and the ac bench
# where the gate rise bears on headroom (slow, -20 C), on the high-pass corner (fast, 85 C) and
# on the gain (tt, 27 C)
set runs {
    noise tt -20 noise tt 85 noise slow -20 noise slow 85 noise fast -20 noise fast 85
    ac tt 27 ac slow -20 ac fast 85
}

set corners {
    tt   {mos_tt res_typ cap_typ hbt_typ dio_tt 1.2 "tt, 1.2 V"}
    slow {mos_ss res_wcs cap_wcs hbt_wcs dio_ss 1.1 "ss, 1.1 V, res wcs, cap wcs, hbt wcs"}
    fast {mos_ff res_bcs cap_bcs hbt_bcs dio_ff 1.3 "ff, 1.3 V, res bcs, cap bcs, hbt bcs"}
}

set jobs 2

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# corner libraries as signoff writes them, with the configuration's own options
proc header {corner temp} {
    global corners models root
    lassign [dict get $corners $corner] mos res cap hbt dio vdd about
    if {![regexp -line {^options\s*=\s*"([^"]*)"} [read_text [file join $root signoff sielu.toml]] -> options]} {
        error "sweep: no spice options in signoff/sielu.toml"
    }
    set text "* run at $about, $temp C\n"
    append text ".lib $models/cornerMOSlv.lib $mos\n"
    append text ".lib $models/cornerMOShv.lib $mos\n"
    append text ".lib $models/cornerRES.lib $res\n"
    append text ".lib $models/cornerCAP.lib $cap\n"
    append text ".lib $models/cornerHBT.lib $hbt\n"
    append text ".lib $models/cornerDIO.lib $dio\n"
    append text ".include $models/sg13g2_bondpad.lib\n"
    append text ".option seed=1 $options\n"
    append text ".temp $temp\n"
    append text ".param vdd=$vdd\n"
    return $text
}

proc kit_cell {name} {
    global kit
    set text [read_text [file join $kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]]
    set start [string first ".subckt $name " $text]
    set stop [string first "\n.ends" $text $start]
    if {$start < 0 || $stop < 0} {
        error "sweep: no $name in the standard cell netlist"
    }
    return "[string range $text $start [expr {$stop + 5}]]\n"
}

proc cell_index {k cells} {
    return [format [expr {$cells < 100 ? "%02d" : "%03d"}] $k]
}

# rd and the ladder in whole rseg11 chains: below 8 tail units in series, above in parallel
proc load_elements {units} {
    if {$units ni {2 4 8 16 32}} {
        error "sweep: $units tail units has no whole-segment rd"
    }
    if {$units <= 8} {
        return [list 1 [expr {8 / $units}]]
    }
    return [list [expr {$units / 8}] 1]
}

proc element {name a b parallel} {
    if {$parallel == 1} {
        return "$name $a $b VSS sielu_rseg11\n"
    }
    set text ""
    for {set k 1} {$k <= $parallel} {incr k} {
        append text "${name}_$k $a $b VSS sielu_rseg11\n"
    }
    return $text
}

proc chain {prefix from to count parallel} {
    set text ""
    set node $from
    for {set k 1} {$k <= $count} {incr k} {
        set next [expr {$k == $count ? $to : "$prefix$k"}]
        append text [element X$prefix$k $node $next $parallel]
        set node $next
    }
    return $text
}

proc ladder_node {side k half tap_at} {
    if {$k == 0} { return D$side }
    if {$k == $half} { return MID }
    if {$k == $tap_at} { return T$side }
    return [format L%s%02d $side $k]
}

proc ladder {half parallel} {
    set tap_at [expr {$half - $half / 4}]
    set text ""
    for {set k 1} {$k <= $half} {incr k} {
        append text [element [format XLP%02d $k] [ladder_node P [expr {$k - 1}] $half $tap_at] \
            [ladder_node P $k $half $tap_at] $parallel]
    }
    for {set k $half} {$k >= 1} {incr k -1} {
        append text [element [format XLN%02d $k] [ladder_node N $k $half $tap_at] \
            [ladder_node N [expr {$k - 1}] $half $tap_at] $parallel]
    }
    return $text
}

# Each unit is the drawn antiparallel pair between its upper node (gate side) and its lower node,
# or its forward device alone, which conducts while the gate sits above VCMI.
proc pseudo {stack branches width length well {devices both}} {
    if {$well ni {gate own}} {
        error "sweep: pseudo-resistor well '$well' is neither gate nor own"
    }
    if {$devices ni {both forward}} {
        error "sweep: pseudo-resistor devices '$devices' are neither both nor forward"
    }
    set text ""
    foreach {side gate} {P GP N GN} {
        for {set branch 1} {$branch <= $branches} {incr branch} {
            set upper $gate
            for {set unit 1} {$unit <= $stack} {incr unit} {
                set name XMR$side$branch
                set node R$side${branch}_$unit
                if {$stack > 1} {
                    append name _$unit
                }
                set lower [expr {$unit == $stack ? "VCMI" : $node}]
                set bulk [expr {$well eq "gate" ? $gate : $upper}]
                append text "${name}A $lower $lower $upper $bulk sg13_lv_pmos w=${width}u l=${length}u ng=1\n"
                if {$devices eq "both"} {
                    append text "${name}B $upper $upper $lower $bulk sg13_lv_pmos w=${width}u l=${length}u ng=1\n"
                }
                set upper $lower
            }
        }
    }
    return $text
}

# sielu_input with the swept groups rewritten and every other line kept as drawn
proc input_variant {point} {
    global root
    lassign [dict get $point unit] finger fingers length
    set width [expr {$finger * $fingers}]
    set units_side [dict get $point units]
    set units [dict get $point tail]
    set cells [dict get $point cells]
    lassign [load_elements $units] parallel rd
    set half [expr {8 * $rd}]

    set done {}
    set text ""
    foreach line [split [string trimright [read_text [file join $root spice sielu_input.spice]]] \n] {
        set group ""
        if {[regexp {^XC[PN]\d+ } $line]} { set group cin }
        if {[regexp {^XMR[PN]} $line]} { set group pseudo }
        if {[regexp {^XM[PN]\d+ } $line]} { set group pair }
        if {[regexp {^XM[TC]\d+ } $line]} { set group tail }
        if {[regexp {^XRD[PN]\d } $line]} { set group rd }
        if {[regexp {^XL[PN]\d+ } $line]} { set group ladder }
        if {[regexp {^XRV\d+ } $line]} { set group vcmi }
        if {$group eq ""} {
            append text $line \n
            continue
        }
        if {$group in $done} continue
        lappend done $group
        switch $group {
            cin {
                foreach {side gate pin} {P GP INP N GN INN} {
                    for {set k 1} {$k <= $cells} {incr k} {
                        append text "XC$side[cell_index $k $cells] $gate $pin cap_cmim w=64.5u l=64.5u\n"
                    }
                }
            }
            pseudo {
                append text [pseudo {*}[dict get $point pseudo]]
            }
            pair {
                foreach {side drain gate} {P DP GP N DN GN} {
                    for {set k 1} {$k <= $units_side} {incr k} {
                        append text "XM$side$k $drain $gate TAIL TAIL sg13_lv_pmos w=${width}u l=${length}u ng=$fingers\n"
                    }
                }
            }
            tail {
                for {set k 1} {$k <= $units} {incr k} {
                    append text "XMT$k TM$k VBP VDD VDD sg13_lv_pmos w=20u l=5u ng=2\n"
                }
                for {set k 1} {$k <= $units} {incr k} {
                    append text "XMC$k TAIL VBPC TM$k TM$k sg13_lv_pmos w=20u l=1u ng=2\n"
                }
            }
            rd {
                foreach side {P N} {
                    append text [chain RD$side D$side VSS $rd $parallel]
                }
            }
            ladder {
                append text [ladder $half $parallel]
            }
            vcmi {
                append text [chain RV VCMI VSS [dict get $point vcmi] 1]
            }
        }
    }
    foreach group {cin pseudo pair tail rd ladder vcmi} {
        if {$group ni $done} {
            error "sweep: sielu_input has no $group group"
        }
    }
    return $text
}

# sielu_bias with its pair units on the pair unit of the point, if the point asks for it
proc bias_variant {point} {
    global root
    set text [string trimright [read_text [file join $root spice sielu_bias.spice]]]
    if {![dict get $point bias]} {
        return "$text\n"
    }
    lassign [dict get $point unit] finger fingers length
    set width [expr {$finger * $fingers}]
    set result ""
    set count 0
    foreach line [split $text \n] {
        if {[regexp {^XMP(1[AB]|8[A-P]) } $line]} {
            regsub {w=\S+ l=\S+ ng=\d+} $line "w=${width}u l=${length}u ng=$fingers" line
            incr count
        }
        append result $line \n
    }
    if {$count != 18} {
        error "sweep: sielu_bias has $count pair units, not 18"
    }
    return $result
}

proc cells_text {point} {
    global root
    set text ""
    foreach cell {sielu_rseg11 sielu_core sielu_gain2 sielu_buffer} {
        append text [read_text [file join $root spice $cell.spice]] \n
    }
    append text [bias_variant $point] \n [input_variant $point] \n
    append text [kit_cell sg13g2_buf_1] [kit_cell sg13g2_inv_1]
    return $text
}

# the bench as it stands, with its includes made absolute and the gate hold given by -hold
proc bench_deck {bench corner temp title} {
    global root hold
    set lines [split [string trimright [read_text [file join $root benches $bench.sp]]] \n]
    set text "$title\n[header $corner $temp].include cells.sp\n"
    set held 0
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+(\S+)$} $line -> path]} {
            set path [file join $root benches $path]
            if {[file tail $path] eq "hold.sp"} {
                set path $hold
                set held 1
            }
            set line ".include $path"
        }
        append text $line \n
    }
    if {!$held} {
        error "sweep: benches/$bench.sp does not hold the gates"
    }
    return $text
}

proc prepare {folder point bench corner temp title} {
    global kit
    file delete -force $folder
    file mkdir $folder
    file copy -force [file join $kit libs.tech ngspice .spiceinit] [file join $folder .spiceinit]
    write_text [file join $folder cells.sp] [cells_text $point]
    write_text [file join $folder run.sp] [bench_deck $bench $corner $temp $title]
}

# at most $jobs ngspice at a time
set queue {}
set running 0
set failed {}

proc launch {} {
    global queue running jobs
    while {$running < $jobs && [llength $queue]} {
        set folder [lindex $queue 0]
        set queue [lrange $queue 1 end]
        set channel [open [list | sh -c "cd '$folder' && exec stdbuf -oL ngspice -b run.sp > run.log 2>&1"] r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list finish $channel $folder]
        incr running
    }
}

proc finish {channel folder} {
    global running failed
    read $channel
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    if {[catch {close $channel}]} {
        lappend failed $folder
    }
    incr running -1
    launch
}

proc run_all {folders} {
    global queue running
    set queue $folders
    launch
    while {$running > 0} {
        vwait running
    }
}

# input noise of the pair and of the pseudo-resistors, flicker apart from the rest, each output
# term divided by the gain at its own frequency as in the bench's split
proc device_split {raw} {
    set names [dict get $raw names]
    set columns [dict get $raw columns]
    set frequency [lindex $columns [lsearch -exact $names frequency]]
    set input [lindex $columns [lsearch -exact $names inoise_spectrum]]
    set output [lindex $columns [lsearch -exact $names onoise_spectrum]]
    set groups {
        pair_flicker_uv {xm[pn][0-9]* flicker} pair_gate_uv {xm[pn][0-9]* gate}
        pseudo_flicker_uv {xmr* flicker} pseudo_other_uv {xmr* other}
    }
    set sums [dict create]
    foreach {group rule} $groups {
        dict set sums $group 0.0
    }
    foreach name $names values $columns {
        if {![regexp {^onoise_n\.xcore\.xinput\.([^.]+)\.nsg13_lv_pmos_(\w+)$} $name -> device term]} continue
        set kind [expr {$term in {flicker 1overf} ? "flicker" : ($term in {igs igd igb} ? "gate" : "other")}]
        foreach {group rule} $groups {
            lassign $rule pattern wanted
            if {![string match $pattern $device]} continue
            if {$wanted ne $kind && !($wanted eq "other" && $kind eq "gate")} continue
            set density {}
            foreach value $values in $input out $output {
                lappend density [expr {$value ** 2 * ($in / $out) ** 2}]
            }
            dict set sums $group [expr {[dict get $sums $group] + [measure::integrate_power $frequency $density]}]
        }
    }
    foreach group [dict keys $sums] {
        dict set sums $group [expr {sqrt([dict get $sums $group])}]
    }
    return $sums
}

# Figures of one run, read from its log, with the noise split of the bench's own post script. A
# fallback to the transient operating point is fatal once the gates are held, and is only counted
# while the hold still searches, because no figure comes from those steps.
proc collect {folder bench} {
    global root env
    set log [read_text [file join $folder run.log]]
    set held [string last "gate_rise_n_mv = " $log]
    if {$held < 0} {
        error "sweep: $folder never held its gates"
    }
    if {[string first "Transient op started" $log $held] >= 0} {
        error "sweep: $folder fell back to a transient operating point at the held gates"
    }
    set figures [dict create search_fallbacks \
        [regexp -all {Transient op started} [string range $log 0 $held]]]
    foreach line [split $log \n] {
        if {![regexp {^(\w+)\s+=\s+(\S+)\s*$} $line -> name value]
                || ![string is double -strict $value]} continue
        if {$name in {sat_signal_min_ut sat_source_min_ut tail_headroom_mv}
                && [dict exists $figures $name] && [dict get $figures $name] < $value} continue
        dict set figures $name $value
    }
    if {$bench eq "noise"} {
        if {[file exists [file join $folder noise_spectra.raw]]} {
            set env(SIGNOFF_DIR) $folder
            exec tclsh [file join $root benches post noise.tcl] > [file join $folder post.txt] 2>@1
            set raw [measure::read_raw [file join $folder noise_spectra.raw]]
            set text ""
            foreach {name value} [device_split $raw] {
                append text [format "%s = %.4g\n" $name [expr {1e6 * $value}]]
            }
            write_text [file join $folder post.txt] "[read_text [file join $folder post.txt]]$text"
            file delete [file join $folder noise_spectra.raw]
        }
        foreach {name value} [measure::read_terms [file join $folder post.txt]] {
            dict set figures $name $value
        }
    }
    set wanted [dict get {
        noise {vn_in_uvrms noise_gate_shot_uv noise_pseudo_shot_uv noise_flicker_uv noise_thermal_uv}
        ac {gain_high_db gain_low_db f3db_high_hz fhp_high_hz tail_headroom_mv sat_signal_min_ut}
    } $bench]
    foreach name [concat $wanted gate_rise_p_mv gate_at_vcmi_p_pa hold_pct] {
        if {![dict exists $figures $name]} {
            error "sweep: $folder gave no $name"
        }
    }
    # the limit of the own rows ac_gate_hold and noise_gate_hold
    if {[dict get $figures hold_pct] > 2.0} {
        error "sweep: $folder holds the gates with [dict get $figures hold_pct] % of their current"
    }
    return $figures
}

proc run_key {bench corner temp} {
    return "${bench}_${corner}_$temp"
}

proc cmim_um2 {cells} {
    # both sides and Cbw of sielu_gain2 (two cells of 63 um)
    return [expr {2 * $cells * 64.5 * 64.5 + 2 * 63.0 * 63.0}]
}

proc run_point {name point} {
    global work runs
    set folders {}
    foreach {bench corner temp} $runs {
        set folder [file join $work $name [run_key $bench $corner $temp]]
        prepare $folder $point $bench $corner $temp "Sielu noise sweep, point $name, $bench bench"
        lappend folders $folder
    }
    run_all $folders
    return [gather $name $point]
}

# every run of a point; a run without figures keeps its reason, and the point stays in the tables
proc gather {name point} {
    global work runs
    set result [dict create point $point]
    foreach {bench corner temp} $runs {
        set folder [file join $work $name [run_key $bench $corner $temp]]
        if {![dict exists $result hold]} {
            if {![file exists [file join $folder run.sp]]
                    || ![regexp -line {^\.include\s+(\S*hold\S*\.sp)$} [read_text [file join $folder run.sp]] -> held]} {
                error "sweep: $folder has no deck that holds the gates"
            }
            dict set result hold $held
        }
        if {[catch {collect $folder $bench} figures]} {
            set figures [dict create failed $figures]
        }
        dict set result [run_key $bench $corner $temp] $figures
    }
    return $result
}

proc figure {result bench corner temp name {format %.2f} {scale 1.0}} {
    set key [run_key $bench $corner $temp]
    if {![dict exists $result $key $name]} {
        return "-"
    }
    return [format $format [expr {$scale * [dict get $result $key $name]}]]
}

proc describe {point} {
    lassign [dict get $point unit] finger fingers length
    lassign [dict get $point pseudo] stack branches width length_pseudo well devices
    if {$devices eq ""} {
        set devices both
    }
    return [format "%d | %g/%g x %d | %d | %d x %d, %g/%g, %s, %s | %s | %d" [dict get $point cells] \
        [expr {$finger * $fingers}] $length [dict get $point units] [dict get $point tail] \
        $stack $branches $width $length_pseudo $well $devices \
        [expr {[dict get $point bias] ? "pair unit" : "drawn"}] [dict get $point vcmi]]
}

proc tables {rows} {
    global runs root
    set text "| point | Cin cells a side | pair unit W/L x units a side | tail units | pseudo-resistor: series x parallel, W/L, well, devices | bias unit | VCMI elements | MIM (um2) | gate hold |\n"
    append text "|---|---|---|---|---|---|---|---|---|\n"
    foreach {name result} $rows {
        set point [dict get $result point]
        set held benches/lib/hold.sp
        if {[dict exists $result hold] && [dict get $result hold] ne [file join $root benches lib hold.sp]} {
            set held [dict get $result hold]
        }
        append text "| $name | [describe $point] | [format %.0f [cmim_um2 [dict get $point cells]]] | $held |\n"
    }

    append text "\nInput-referred noise, 1 Hz to 5 kHz, uVrms\n\n| point |"
    set rule "|---|"
    foreach {bench corner temp} $runs {
        if {$bench eq "noise"} {
            append text " $corner $temp C |"
            append rule "---|"
        }
    }
    append text " worst | gate shot | pseudo-resistor | flicker | thermal | pair flicker | pseudo-resistor flicker |\n$rule---|---|---|---|---|---|---|\n"
    foreach {name result} $rows {
        append text "| $name |"
        set worst -1
        set missing 0
        foreach {bench corner temp} $runs {
            if {$bench ne "noise"} continue
            append text " [figure $result noise $corner $temp vn_in_uvrms] |"
            set figures [dict get $result [run_key noise $corner $temp]]
            if {![dict exists $figures vn_in_uvrms]} {
                incr missing
                continue
            }
            set value [dict get $figures vn_in_uvrms]
            if {$value > $worst} {
                set worst $value
                set where [list $corner $temp]
            }
        }
        if {$worst < 0} {
            append text " - | - | - | - | - | - | - |\n"
            continue
        }
        set note [expr {$missing ? ", $missing runs without a figure" : ""}]
        append text " [format %.2f $worst] ($where C$note) |"
        foreach part {noise_gate_shot_uv noise_pseudo_shot_uv noise_flicker_uv noise_thermal_uv pair_flicker_uv pseudo_flicker_uv} {
            append text " [figure $result noise {*}$where $part] |"
        }
        append text \n
    }

    append text "\nGate rise above VCMI (mV), gate current at VCMI (pA), and the ac bench\n\n"
    append text "| point | rise slow -20 C | rise fast 85 C | gate current fast 85 C | tail headroom slow -20 C (mV) | signal margin fast 85 C (UT) | fhp fast 85 C (Hz) | gain_high tt, slow, fast (dB) | gain_low tt (dB) | f3db_high tt (kHz) | search fallbacks |\n"
    append text "|---|---|---|---|---|---|---|---|---|---|---|\n"
    foreach {name result} $rows {
        set fallbacks 0
        foreach {bench corner temp} $runs {
            set figures [dict get $result [run_key $bench $corner $temp]]
            if {[dict exists $figures search_fallbacks]} {
                incr fallbacks [dict get $figures search_fallbacks]
            }
        }
        append text [format "| %s | %s | %s | %s | %s | %s | %s | %s, %s, %s | %s | %s | %d |\n" $name \
            [figure $result noise slow -20 gate_rise_p_mv %.0f] [figure $result noise fast 85 gate_rise_p_mv %.0f] \
            [figure $result noise fast 85 gate_at_vcmi_p_pa %.0f] [figure $result ac slow -20 tail_headroom_mv %.1f] \
            [figure $result ac fast 85 sat_signal_min_ut] [figure $result ac fast 85 fhp_high_hz %.3f] [figure $result ac tt 27 gain_high_db] \
            [figure $result ac slow -20 gain_high_db] [figure $result ac fast 85 gain_high_db] \
            [figure $result ac tt 27 gain_low_db] [figure $result ac tt 27 f3db_high_hz %.2f 1e-3] $fallbacks]
    }

    set failures ""
    foreach {name result} $rows {
        foreach {bench corner temp} $runs {
            set figures [dict get $result [run_key $bench $corner $temp]]
            if {[dict exists $figures failed]} {
                set reason [lindex [split [dict get $figures failed] \n] 0]
                regsub {^sweep: \S+ } $reason {} reason
                append failures "| $name | $bench $corner $temp C | $reason |\n"
            }
        }
    }
    if {$failures ne ""} {
        append text "\nRuns without a figure\n\n| point | run | reason |\n|---|---|---|\n$failures"
    }
    return $text
}

if {![dict exists $grids $grid]} {
    puts stderr "usage: tclsh benches/sweep/noise_high.tcl ?-out folder? ?-hold deck? ?-collect? grid ?point ...?"
    puts stderr "grids: [dict keys $grids]"
    exit 2
}

# Named points run alone, and the table takes the others from their earlier results. With -collect
# nothing runs, and every point is read again from its run folders.
file mkdir [file join $work $grid]
set work [file join $work $grid]
set rows {}
foreach {name changes} [dict get $grids $grid] {
    set point [dict merge $drawn $changes]
    set saved [file join $work $name result.txt]
    if {$reread} {
        if {![file isdirectory [file join $work $name]]} continue
        set result [gather $name $point]
        write_text $saved "$result\n"
    } elseif {[llength $selected] && $name ni $selected} {
        if {![file exists $saved]} continue
        set result [string trim [read_text $saved]]
        if {[dict get $result point] ne $point} {
            error "sweep: $saved holds another point, run $name again"
        }
    } else {
        puts "point $name: $point"
        set failed {}
        set result [run_point $name $point]
        if {[llength $failed]} {
            puts "point $name: ngspice stopped in $failed"
        }
        write_text $saved "$result\n"
    }
    lappend rows $name $result
}

set text [tables $rows]
write_text [file join $work results.md] $text
puts $text
