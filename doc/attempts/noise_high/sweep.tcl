# usage: tclsh doc/attempts/noise_high/sweep.tcl ?work_folder? ?point ...?

set root [file normalize [file join [file dirname [info script]] .. .. ..]]
source [file join $root benches lib measure.tcl]
if {$argc > 0} {
    set work [file normalize [lindex $argv 0]]
} else {
    set work [file join $root build attempts noise_high]
}
set selected [lrange $argv 1 end]
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set env(PDK) ihp-sg13g2
set kit [file join $env(PDK_ROOT) $env(PDK)]
set models [file join $kit libs.tech ngspice models]

# name, finger width (um), fingers a unit, length (um), units a side, tail units, Cin cells a side
set points {
    base        11 10 2 2 4 16
    cin300      11 10 2 2 4 48
    cin1000     11 10 2 2 4 160
    cin2000     11 10 2 2 4 320
    l4          11 10 4 2 4 160
    s2          11 20 4 2 4 160
    s3          11 30 6 2 4 160
    s2u8        11 20 4 2 8 160
    s2u16       11 20 4 2 16 160
    l4u16c2     11 10 4 2 16 320
    s2u16c2     11 20 4 2 16 320
    s2c15       11 20 4 2 4 240
    s2c2        11 20 4 2 4 320
    s2u8c2      11 20 4 2 8 320
    s2l6c2      11 20 6 2 4 320
}

# tt gain and power are run on these points only
set checks {base s2c2}

set corners {
    fast {mos_ff res_bcs cap_bcs hbt_bcs dio_ff 85 1.3}
    tt   {mos_tt res_typ cap_typ hbt_typ dio_tt 27 1.2}
}

set charge 1.602176634e-19
set band_low 1.0
set band_high 5000.0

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
proc header {corner} {
    global corners models root
    lassign [dict get $corners $corner] mos res cap hbt dio temp vdd
    if {![regexp -line {^options\s*=\s*"([^"]*)"} [read_text [file join $root signoff sielu.toml]] -> options]} {
        error "sweep: no spice options in signoff/sielu.toml"
    }
    set text ""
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

proc fixed_cells {} {
    global root
    set text ""
    foreach cell {sielu_rseg11 sielu_bias sielu_gain2 sielu_buffer sielu_core sielu_channel} {
        append text [read_text [file join $root spice $cell.spice]] \n
    }
    append text [kit_cell sg13g2_buf_1] [kit_cell sg13g2_inv_1]
    return $text
}

proc without_includes {text} {
    set kept ""
    foreach line [split $text \n] {
        if {![string match -nocase .include* $line]} {
            append kept $line \n
        }
    }
    return $kept
}

proc includes {{input input.sp}} {
    return ".include header.sp\n.include cells.sp\n.include $input\n.include bench.sp\n"
}

# a bench deck with the variant's includes in place of its own
proc bench_deck {bench title} {
    global root
    set text [read_text [file join $root benches $bench.sp]]
    set body [string range $text [string first \n $text] end]
    return "$title\n[includes][without_includes $body]"
}

# rd and ladder in elements of parallel rseg11 chains, so every value stays whole segments
proc load_elements {units} {
    if {$units ni {4 8 16 32}} {
        error "sweep: $units tail units has no whole-segment rd"
    }
    set parallel [expr {$units >= 16 ? $units / 8 : 1}]
    set rd [expr {$units == 4 ? 2 : 1}]
    return [list $parallel $rd [expr {8 * $rd}]]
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

proc ladder_node {side k half tap_at} {
    if {$k == 0} { return D$side }
    if {$k == $half} { return MID }
    if {$k == $tap_at} { return T$side }
    return [format L%s%02d $side $k]
}

proc ladder {half tap_at parallel} {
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

proc cell_index {k cells} {
    return [format [expr {$cells < 100 ? "%02d" : "%03d"}] $k]
}

# sielu_input with the swept groups rewritten and every other line kept as drawn
proc input_variant {finger fingers length units_side units cells {flipped 0}} {
    global root
    lassign [load_elements $units] parallel rd half
    set width [expr {$finger * $fingers}]
    set tap_at [expr {$half - $half / 4}]
    set done {}
    set text ""
    foreach line [split [string trimright [read_text [file join $root spice sielu_input.spice]]] \n] {
        set group ""
        if {[regexp {^XC[PN]\d+ } $line]} { set group cin }
        if {[regexp {^XM[PN][12] } $line]} { set group pair }
        if {[regexp {^XM[TC][1-4] } $line]} { set group tail }
        if {[regexp {^XRD[PN]\d } $line]} { set group rd }
        if {[regexp {^XL[PN]\d+ } $line]} { set group ladder }
        if {[regexp {^CWI([PN]) (\S+) (\S+) (\S+)p$} $line -> side a b value] && $cells != 16} {
            # bottom plate load grows with the cmim area
            append text "CWI$side $a $b [expr {$value * $cells / 16.0}]p\n"
            continue
        }
        if {$group eq ""} {
            append text $line \n
            continue
        }
        if {$group in $done} continue
        lappend done $group
        switch $group {
            cin {
                foreach {side gate pin} {P GP INP N GN INN} {
                    set plates [expr {$flipped ? "$pin $gate" : "$gate $pin"}]
                    for {set k 1} {$k <= $cells} {incr k} {
                        append text "XC$side[cell_index $k $cells] $plates cap_cmim w=64.5u l=64.5u\n"
                    }
                }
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
                    if {$rd == 2} {
                        append text [element XRD${side}1 D$side RD$side $parallel]
                        append text [element XRD${side}2 RD$side VSS $parallel]
                    } else {
                        append text [element XRD${side}1 D$side VSS $parallel]
                    }
                }
            }
            ladder {
                append text [ladder $half $tap_at $parallel]
            }
        }
    }
    return $text
}

proc device_names {point} {
    set units_side [lindex $point 3]
    set pair {}
    foreach side {p n} {
        for {set k 1} {$k <= $units_side} {incr k} {
            lappend pair n.xdut.xcore.xinput.xm$side$k.nsg13_lv_pmos
        }
    }
    set pseudo {}
    foreach name {xmrp1a xmrp1b xmrp2a xmrp2b xmrn1a xmrn1b xmrn2a xmrn2b} {
        lappend pseudo n.xdut.xcore.xinput.$name.nsg13_lv_pmos
    }
    set switches {n.xdut.xcore.xinput.xmsp.nsg13_lv_nmos n.xdut.xcore.xinput.xmsn.nsg13_lv_nmos}
    return [list $pair $pseudo $switches]
}

# Every output term is divided by the gain at its own frequency before the band is summed,
# because one ratio for the whole band misplaces terms where the gain falls below the high-pass
# corner. The pair's igig term is its induced gate noise, so it is counted with the channel.
proc split_commands {point} {
    lassign [device_names $point] pair pseudo switches
    set text ""
    append text "let gain_sq = (onoise_spectrum / inoise_spectrum)^2\n"
    append text "let total_sq = inoise_spectrum^2\n"
    foreach name {pair_sq gate_sq channel_sq pseudo_sq} {
        append text "let $name = 0 * total_sq\n"
    }
    foreach device $pair {
        append text "let pair_sq = pair_sq + onoise_$device^2\n"
        append text "let gate_sq = gate_sq + onoise_${device}_igs^2 + onoise_${device}_igd^2\n"
        append text "let channel_sq = channel_sq + onoise_${device}_idid^2 + onoise_${device}_ididedge^2 + onoise_${device}_igig^2\n"
    }
    foreach device [concat $pseudo $switches] {
        append text "let pseudo_sq = pseudo_sq + onoise_$device^2\n"
    }
    foreach name {pair_sq gate_sq channel_sq pseudo_sq} {
        append text "let $name = $name / gain_sq\n"
    }
    append text "set wr_singlescale\n"
    append text "wrdata spectra.txt total_sq pair_sq gate_sq channel_sq pseudo_sq\n"
    return $text
}

proc sources {} {
    return "vdd vdd 0 {vdd}\nvinp ep body dc 0 ac 1\nvinn en body dc 0\nvrange range_drive 0 {vdd}\nvsettle settle_drive 0 0\n"
}

# (a) the noise bench as it stands, with the split
proc deck_free {name point} {
    set text [bench_deck noise "Sielu noise sweep, point $name, noise bench"]
    return [insert_at $text .endc "setplot noise1\n[split_commands $point]"]
}

# lines added before the first line that reads exactly so
proc insert_at {text line addition} {
    set lines [split $text \n]
    set index [lsearch -exact $lines $line]
    if {$index < 0} {
        error "sweep: no line '$line' in the bench"
    }
    return [join [linsert $lines $index {*}[split [string trimright $addition \n] \n]] \n]
}

# Both gates are held by one source and swept in 10 mV steps, and the zero of the net gate
# current is interpolated. Smaller steps make ngspice fall back to its transient op at more points.
proc deck_probe {name} {
    set text "Sielu noise sweep, point $name, gate dc probe\n"
    append text [includes input_flipped.sp]
    append text ".option abstol=1e-12\n"
    append text [sources]
    append text "vgate xdut.xcore.xinput.gp 0 dc 0.5\n"
    append text "vtie xdut.xcore.xinput.gp xdut.xcore.xinput.gn dc 0\n"
    append text ".control\nset num_threads=1\n"
    append text "save i(vgate) v(xdut.xcore.xinput.vcmi)\n"
    append text "op\necho \"sweep starts\"\ndc vgate 0.3 0.9 0.01\n"
    append text "wrdata probe.txt i(vgate)\n"
    append text "meas dc gate_dc_v when i(vgate)=0 cross=1\n"
    append text "meas dc vcmi_v find v(xdut.xcore.xinput.vcmi) when i(vgate)=0 cross=1\n"
    append text ".endc\n.end\n"
    return $text
}

# (c) the gates held at the probed dc point by 1e12 H, which is open at 1 Hz against Cin.
# Newton does not converge at some points with a tighter abstol, and the gate currents that
# it has to resolve are hundreds of picoamperes, so the probe and this deck run at 1e-12.
proc deck_held {name point gate} {
    lassign [device_names $point] pair pseudo
    set cell xcp[cell_index 1 [lindex $point 5]]
    set device [lindex $pair 0]
    set text "Sielu noise sweep, point $name, gates held at their dc point\n"
    append text [includes input_flipped.sp]
    append text ".option abstol=1e-12\n"
    append text [sources]
    append text "vhold hold 0 dc $gate\n"
    append text "lholdp hold xdut.xcore.xinput.gp 1e12\n"
    append text "lholdn hold xdut.xcore.xinput.gn 1e12\n"
    append text ".control\nset num_threads=1\nop\n"

    set gate_terms {}
    foreach each $pair {
        foreach parameter {igs igd igb} {
            lappend gate_terms "abs(@$each\[$parameter\])"
        }
    }
    set pseudo_terms {}
    foreach each $pseudo {
        lappend pseudo_terms "abs(@$each\[ids\])"
    }
    foreach {label expression} [list \
            held_pa "i(vhold) * 1e12" \
            supply_ua "-i(vdd) * 1e6" \
            cell_pf "@c.xdut.xcore.xinput.$cell.c1\[capacitance\] * 1e12" \
            pair_ids_ua "@$device\[ids\] * 1e6" \
            pair_gm_ratio "@$device\[gm\] * v(ut) / @$device\[ids\]" \
            pair_margin_ut "(@$device\[vds\] - @$device\[vdss\]) / v(ut)" \
            gate_pa "([join $gate_terms { + }]) * 0.5e12" \
            pseudo_pa "([join $pseudo_terms { + }]) * 0.5e12"] {
        append text "let $label = $expression\necho \"$label = \$&$label\"\n"
    }

    append text "noise v(outp,outn) vinp dec 20 1 5k 1\n"
    append text "let vn_in_uvrms = inoise_total * 1e6\necho \"vn_in_uvrms = \$&vn_in_uvrms\"\n"
    append text "setplot previous\n"
    append text [split_commands $point]
    append text ".endc\n.end\n"
    return $text
}

proc run_deck {folder deck text} {
    write_text [file join $folder $deck.sp] $text
    set log [file join $folder $deck.log]

    # ngspice reads the kit's .spiceinit from its working folder
    set here [pwd]
    cd $folder
    catch {exec ngspice -b $deck.sp > $log 2>@1}
    cd $here

    set output [read_text $log]
    set values [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+)\s+=\s+(\S+)} $line -> name value] && [string is double -strict $value]} {
            dict set values $name $value
        }
    }
    dict set values transient_op [regexp -all {Transient op started} $output]
    set sweep [string first "sweep starts" $output]
    dict set values transient_sweep [expr {$sweep >= 0 && [string first "Transient op started" $output $sweep] >= 0}]
    return $values
}

proc need {values names deck} {
    foreach name $names {
        if {![dict exists $values $name]} {
            error "sweep: $deck gave no $name"
        }
    }
}

# gate, pseudo-resistor, pair flicker, pair channel and the rest, in uVrms, scaled to ngspice's total
proc split_terms {folder total_uv} {
    set columns [measure::read_columns [file join $folder spectra.txt] 6]
    set freqs [lindex $columns 0]
    foreach name {total_sq pair_sq gate_sq channel_sq pseudo_sq} column [lrange $columns 1 end] {
        set power($name) [measure::integrate_power $freqs $column]
    }
    set flicker [expr {max($power(pair_sq) - $power(gate_sq) - $power(channel_sq), 0.0)}]
    set rest [expr {max($power(total_sq) - $power(pair_sq) - $power(pseudo_sq), 0.0)}]
    set scale [expr {$total_uv / (1e6 * sqrt($power(total_sq)))}]
    set result [dict create]
    foreach {name value} [list gate $power(gate_sq) pseudo $power(pseudo_sq) flicker $flicker \
            channel $power(channel_sq) rest $rest] {
        dict set result $name [expr {1e6 * sqrt($value) * $scale}]
    }
    return $result
}

proc prepare {folder corner point} {
    global kit root
    file mkdir $folder
    file copy -force [file join $kit libs.tech ngspice .spiceinit] [file join $folder .spiceinit]
    write_text [file join $folder header.sp] [header $corner]
    write_text [file join $folder cells.sp] [fixed_cells]
    write_text [file join $folder bench.sp] [without_includes [read_text [file join $root benches lib channel.sp]]]
    write_text [file join $folder input.sp] [input_variant {*}$point]

    # The kit's cmim puts its 55 mohm series resistor on the top plate. Hundreds of them on the
    # gate node leave picoamperes of rounding error in the dc gate current, so the probe and held
    # decks turn the cells over, which is the same series branch in every analysis.
    write_text [file join $folder input_flipped.sp] [input_variant {*}$point 1]
}

proc run_point {name point} {
    global work charge band_low band_high
    set folder [file join $work $name]
    prepare $folder fast $point
    set cells [lindex $point 5]

    set free [run_deck $folder free [deck_free $name $point]]
    need $free {vn_in_uvrms} "$name free"
    set result [dict create point $point free_uv [dict get $free vn_in_uvrms] \
        free_transient [dict get $free transient_op]]
    dict set result free_split [split_terms $folder [dict get $free vn_in_uvrms]]

    set probe [run_deck $folder probe [deck_probe $name]]
    need $probe {gate_dc_v vcmi_v} "$name probe"
    set previous ""
    foreach line [split [string trim [read_text [file join $folder probe.txt]]] \n] {
        set current [lindex $line 1]
        if {$previous ne "" && $current >= $previous} {
            error "sweep: $name net gate current is not monotonic in the probe sweep"
        }
        set previous $current
    }
    set gate [dict get $probe gate_dc_v]
    dict set result gate_dc_v $gate
    dict set result vcmi_v [dict get $probe vcmi_v]
    dict set result probe_transient [dict get $probe transient_sweep]

    set held [run_deck $folder held [deck_held $name $point $gate]]
    set keys {held_pa supply_ua cell_pf pair_ids_ua pair_gm_ratio pair_margin_ut gate_pa pseudo_pa}
    need $held [concat vn_in_uvrms $keys] "$name held"
    if {[dict get $held transient_op]} {
        error "sweep: $name held op fell back to a transient op"
    }

    # A transient op inside the probe sweep can bend the interpolated zero, so the held op must
    # carry almost none of the gate current to count as the dc point.
    if {abs([dict get $held held_pa]) > 0.05 * [dict get $held gate_pa]} {
        error "sweep: $name gates are [dict get $held held_pa] pA from their dc point"
    }
    foreach key $keys {
        dict set result $key [dict get $held $key]
    }

    # (b) 2q(Ig + Ipseudo) of both sides through Cin, with the other terms from (c)
    set shot [expr {2e-12 * ([dict get $held gate_pa] + [dict get $held pseudo_pa])}]
    set cin [expr {$cells * [dict get $held cell_pf] * 1e-12}]
    set shot_uv [expr {1e6 * sqrt(2 * $charge * $shot * (1.0 / $band_low - 1.0 / $band_high)) / (2 * acos(-1) * $cin)}]
    set held_split [split_terms $folder [dict get $held vn_in_uvrms]]
    set estimate [expr {sqrt($shot_uv ** 2 + [dict get $held_split flicker] ** 2 \
        + [dict get $held_split channel] ** 2 + [dict get $held_split rest] ** 2)}]
    dict set result cin_pf [expr {1e12 * $cin}]
    dict set result shot_uv $shot_uv
    dict set result estimate_uv $estimate
    dict set result held_uv [dict get $held vn_in_uvrms]
    dict set result held_split $held_split
    return $result
}

proc run_checks {name point} {
    global work
    set folder [file join $work $name tt]
    prepare $folder tt $point
    set gain [run_deck $folder gain [bench_deck ac "Sielu noise sweep, point $name, ac bench at tt"]]
    need $gain {gain_high_db f3db_high_hz gain_low_db sat_min_ut} "$name gain"
    set power [run_deck $folder power [bench_deck power "Sielu noise sweep, point $name, power bench at tt"]]
    need $power {power_uw} "$name power"
    return [dict create gain_high_db [dict get $gain gain_high_db] f3db_high_hz [dict get $gain f3db_high_hz] \
        gain_low_db [dict get $gain gain_low_db] sat_min_ut [dict get $gain sat_min_ut] power_uw [dict get $power power_uw]]
}

proc table {rows} {
    set text "| point | unit W/L (um) | units a side | tail units | Cin (pF) | Vg - VCMI (mV) | Ig, Ipseudo a side (pA) | (a) | (a) fallbacks | (b) | (c) | gate | pseudo-resistor | flicker | channel | rest | supply (uA) |\n"
    append text "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n"
    foreach row $rows {
        lassign [dict get $row point] finger fingers length units_side units cells
        set held [dict get $row held_split]
        set op [dict get $row free_transient]
        append text [format "| %s | %g/%g | %d | %d | %.0f | %.0f | %.0f, %.0f | %.1f | %s | %.2f | %.2f | %.2f | %.2f | %.2f | %.2f | %.2f | %.1f |\n" \
            [dict get $row name] [expr {$finger * $fingers}] $length $units_side $units [dict get $row cin_pf] \
            [expr {1e3 * ([dict get $row gate_dc_v] - [dict get $row vcmi_v])}] \
            [dict get $row gate_pa] [dict get $row pseudo_pa] [dict get $row free_uv] $op \
            [dict get $row estimate_uv] [dict get $row held_uv] \
            [dict get $held gate] [dict get $held pseudo] [dict get $held flicker] [dict get $held channel] \
            [dict get $held rest] [dict get $row supply_ua]]
    }
    foreach row $rows {
        if {[dict exists $row tt]} {
            set tt [dict get $row tt]
            append text [format "\n%s at tt, 1.2 V, 27 C: gain_high %.2f dB, f3db_high %.0f Hz, gain_low %.2f dB, sat_min %.2f UT, power %.2f uW\n" \
                [dict get $row name] [dict get $tt gain_high_db] [dict get $tt f3db_high_hz] \
                [dict get $tt gain_low_db] [dict get $tt sat_min_ut] [dict get $tt power_uw]]
        }
    }
    return $text
}

# named points run alone, and the table takes the others from their earlier results
file mkdir $work
set rows {}
foreach {name finger fingers length units_side units cells} $points {
    set point [list $finger $fingers $length $units_side $units $cells]
    set saved [file join $work $name result.txt]
    if {[llength $selected] && $name ni $selected} {
        if {![file exists $saved]} continue
        set result [string trim [read_text $saved]]
        if {[dict get $result point] ne $point} {
            error "sweep: $saved holds another point, run $name again"
        }
        lappend rows $result
        continue
    }
    puts "point $name: $point"
    set result [run_point $name $point]
    dict set result name $name
    if {$name in $checks} {
        dict set result tt [run_checks $name $point]
    }
    lappend rows $result
    write_text $saved "$result\n"
}

set text [table $rows]
write_text [file join $work results.md] $text
puts $text
