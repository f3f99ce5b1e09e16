# sizes from the schematic
set cin_cells 16
set cin_columns 4
set pseudo_units 2
set r_segments 4
set rc_segments 3
set rp_segments 4
set rd_segments 22
set ladder_tap 132
set ladder_centre 44
set vcmi_segments 44

set root [file normalize [file join [file dirname [info script]] ..]]
file mkdir $root/build/layout $root/build/gds
cd $root/build/layout

# grid, in um
set pitch 1.0
set gap 2.0
set spine_pitch 1.2

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x1 $x2] x2 x1}
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# a cut with its metal stretched along y
proc via {type x y} {
    set lower [dict get {via1 metal1 via2 metal2 via3 metal3 via4 metal4} $type]
    set upper [dict get {via1 metal2 via2 metal3 via3 metal4 via4 metal5} $type]
    rect $type [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    foreach layer [list $lower $upper] {
        rect $layer [expr {$x - 0.135}] [expr {$y - 0.18}] [expr {$x + 0.135}] [expr {$y + 0.18}]
    }
}

# via1 pads, as half width and half height
set pad_sizes {strip {0.13 0.175} bar {0.22 0.105} short {0.18 0.105} post {0.105 0.2}}

proc pad {style x y} {
    lassign [dict get $::pad_sizes $style] dx dy
    foreach layer {via1 metal1 metal2} {
        rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    }
}

# device placement

set devices {}
set cells {}

proc place {name device parameters x y} {
    global devices
    box 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$parameters
    select cell $name
    move to [snap $x]um [snap $y]um
    set bbox [box values]
    select clear
    dict set devices $name [list bbox $bbox celldef [instance list celldef $name]]
    return $bbox
}

# labels and metal1 of a generated cell, in its own um
proc cell_shapes {celldef} {
    global cells
    if {[dict exists $cells $celldef]} {
        return [dict get $cells $celldef]
    }
    writeall force $celldef
    set handle [open $celldef.mag]
    set text [read $handle]
    close $handle
    set unit [expr {[regexp {\nmagscale 1 2\n} $text] ? 0.005 : 0.01}]
    set labels {}
    set metal {}
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rlabel \S+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)} $line -> x1 y1 x2 y2 name]} {
            lappend labels $name [list [expr {($x1 + $x2) * $unit / 2}] [expr {($y1 + $y2) * $unit / 2}]]
        } elseif {$layer in {metal1 psubdiffcont nsubdiffcont} && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            lappend metal [list [expr {$x1 * $unit}] [expr {$y1 * $unit}] [expr {$x2 * $unit}] [expr {$y2 * $unit}]]
        }
    }
    dict set cells $celldef [list labels $labels metal $metal]
    return [dict get $cells $celldef]
}

# origins of the placed instances, from the saved top cell
proc refresh_origins {} {
    global origins
    save sielu_core
    set handle [open sielu_core.mag]
    set text [read $handle]
    close $handle
    # a new cell is saved in lambda until it holds finer shapes
    set unit [expr {[regexp {\nmagscale 1 2\n} $text] ? 0.005 : 0.01}]
    set name ""
    foreach line [split $text \n] {
        if {[regexp {^use \S+ +(\S+)} $line -> name]} continue
        if {$name ne "" && [regexp {^transform 1 0 (-?\d+) 0 1 (-?\d+)} $line -> tx ty]} {
            set origins($name) [list [expr {$tx * $unit}] [expr {$ty * $unit}]]
            set name ""
        }
    }
}

# terminals of a placed device in top um: label, x, y
proc terminals {name} {
    global devices origins
    set shapes [cell_shapes [dict get $devices $name celldef]]
    lassign $origins($name) ox oy
    set result {}
    foreach {label place} [dict get $shapes labels] {
        lassign $place x y
        lappend result $label [expr {$x + $ox}] [expr {$y + $oy}]
    }
    return $result
}

# channels and tracks

set connections {}
array set track_y {}
array set channel_nets {}

proc channel {name y0 nets} {
    global pitch track_y channel_nets
    set nets [balanced $nets]
    set channel_nets($name) $nets
    set index 0
    foreach net $nets {
        set track_y($name,$net) [expr {$y0 + 0.5 + $index * $pitch}]
        incr index
    }
    return [expr {$y0 + [llength $nets] * $pitch}]
}

# The two gate tracks go first, on either side of one quiet net and with VSS after them, so that
# both gates see the same neighbours. A difference of 0.1 pF between them limits CMRR to 60 dB.
proc balanced {nets} {
    if {"xinput_GP" ni $nets || "xinput_GN" ni $nets} {
        return $nets
    }
    set middle {}
    foreach quiet {xinput_VCMI xinput_TAIL} {
        if {$quiet in $nets} {
            set middle $quiet
            break
        }
    }
    set rest {}
    foreach net $nets {
        if {$net ni [list xinput_GP xinput_GN $middle VSS]} {lappend rest $net}
    }
    if {"VSS" in $nets} {
        set rest [linsert $rest 0 VSS]
    }
    return [list xinput_GP {*}$middle xinput_GN {*}$rest]
}

# a terminal joined to its net's track by a metal2 stub
proc connect {channel net x y {cut strip}} {
    global connections
    lappend connections [list $channel $net $x $y $cut]
}

proc unique {items} {
    set result {}
    foreach item $items {
        if {$item ni $result} {lappend result $item}
    }
    return $result
}

# one row of transistors between two channels: name device parameters D G S B
proc mos_row {x0 y0 specs} {
    global gap devices
    set below {}
    set above {}
    foreach spec $specs {
        lassign $spec name device parameters drain gate source body
        lappend below $drain $source $body
        lappend above $gate
    }
    set below [unique $below]
    set above [unique $above]
    set row [expr {[llength [dict keys $devices]]}]
    set y [expr {[channel row$row.below $y0 $below] + $gap}]
    set x $x0
    set top $y
    foreach spec $specs {
        lassign $spec name device parameters
        lassign [place $name $device [concat $parameters {guard 1 topc 1 botc 1 viasrc 0 viadrn 0 viagate 0}] $x $y] x1 y1 x2 y2
        set x [expr {$x2 + $gap}]
        set top [expr {max($top, $y2)}]
    }
    set next [expr {[channel row$row.above [expr {$top + $gap}] $above] + $gap}]
    refresh_origins
    foreach spec $specs {
        lassign $spec name device parameters drain gate source body
        # A narrow strip sits close to both gate bars, so its pad is a tall post on its outer half
        # and the gate pads are shortened.
        lassign [expr {[narrow $parameters] ? {0.14 post short} : {0.0 strip bar}}] outward strip_pad gate_pad
        set terminals [device_terminals $name]
        foreach {label x y} $terminals {
            if {[string match S* $label]} {set middle $y}
        }
        foreach {label x y} $terminals {
            switch -glob -- $label {
                D* {connect row$row.below $drain [expr {$x - $outward}] $y $strip_pad}
                S* {connect row$row.below $source [expr {$x + $outward}] $y $strip_pad}
                G* {
                    connect row$row.above $gate $x $y $gate_pad
                    if {[dict get $parameters w] <= 1} {
                        # the unused lower gate contact of a small device is below the metal1 area rule
                        lassign [dict get $::pad_sizes $gate_pad] dx dy
                        set lower [expr {2 * $middle - $y}]
                        rect metal1 [expr {$x - $dx}] [expr {$lower - $dy}] [expr {$x + $dx}] [expr {$lower + $dy}]
                    }
                }
                B {connect row$row.below $body $x $y bar}
            }
        }
    }
    return [list $next $x]
}

proc narrow {parameters} {
    return [expr {[dict get $parameters w] < 0.5}]
}

# The generator leaves the last strip of an even finger count without a label, so that strip is
# added at the mirror place of the first one, and the tie ring gets a pad outside the cell.
proc device_terminals {name} {
    set result {}
    set strips {}
    set tie {}
    foreach {label x y} [terminals $name] {
        switch -glob -- $label {
            B {set tie [list $x $y]}
            D* - S* {lappend strips [list $label $x $y]}
        }
        if {$label ne "B"} {lappend result $label $x $y}
    }
    set first [lindex [lsort -real -index 1 $strips] 0]
    set last [lindex [lsort -real -index 1 $strips] end]
    lassign $first label x y
    set centre [expr {($x + [lindex $last 1]) / 2.0}]
    if {$tie ne ""} {
        lassign $tie tx ty
        lappend result B [tie_outside $name $tx $ty] $ty
    }
    if {$tie ne "" && abs($centre - $tx) > 0.01} {
        lappend result $label [expr {2 * $tx - $x}] $y
    }
    return $result
}

# the tie ring joined to a via pad left of the cell, clear of every strip's stub
proc tie_outside {name x y} {
    global devices origins
    lassign $origins($name) ox oy
    set left $x
    foreach shape [dict get [cell_shapes [dict get $devices $name celldef]] metal] {
        lassign $shape x1 y1 x2 y2
        if {$y1 + $oy <= $y && $y2 + $oy >= $y} {
            set left [expr {min($left, $x1 + $ox)}]
        }
    }
    set tie [expr {$left - 0.5}]
    rect metal1 [expr {$tie - 0.145}] [expr {$y - 0.105}] [expr {$left + 0.2}] [expr {$y + 0.105}]
    return $tie
}

# resistor array

# chains: name, first net, last net, segments, taps {junction net}
set chains [list \
    [list r VDD xbias_vs8 $r_segments {}] \
    [list rc xbias_vnc xbias_vn $rc_segments {}] \
    [list rp VBP VBPC $rp_segments {}] \
    [list rdp xinput_DP VSS $rd_segments {}] \
    [list rdn xinput_DN VSS $rd_segments {}] \
    [list ladder xinput_DP xinput_DN [expr {2 * ($ladder_tap + $ladder_centre)}] \
        [list [expr {$ladder_tap - 1}] xinput_TP [expr {$ladder_tap + 2 * $ladder_centre - 1}] xinput_TN]] \
    [list rv xinput_VCMI VSS $vcmi_segments {}]]

proc interleave {first second} {
    set result {}
    foreach a $first b $second {
        if {$a ne ""} {lappend result $a}
        if {$b ne ""} {lappend result $b}
    }
    return $result
}

proc segments {chain from to} {
    set result {}
    if {$from <= $to} {
        for {set k $from} {$k <= $to} {incr k} {lappend result [list $chain $k]}
    } else {
        for {set k $from} {$k >= $to} {incr k -1} {lappend result [list $chain $k]}
    }
    return $result
}

# left to right: a dummy, vcmi half, ladder half, RD pairs around R and the bias resistors, mirrored
proc slot_order {} {
    global r_segments rc_segments rp_segments rd_segments ladder_tap ladder_centre vcmi_segments
    set half_rd [expr {$rd_segments / 2}]
    set half_ladder [expr {$ladder_tap + $ladder_centre}]
    set half_vcmi [expr {$vcmi_segments / 2}]

    set rp [segments rp 0 [expr {$rp_segments - 1}]]
    set rc [segments rc 0 [expr {$rc_segments - 1}]]
    set r [segments r 0 [expr {$r_segments - 1}]]
    set outer [expr {$rp_segments / 2}]
    set bias [list {*}[lrange $rp 0 $outer-1] [lindex $rc 0] {*}[lrange $r 0 1] {*}[lrange $rc 1 end-1] \
        {*}[lrange $r 2 end] [lindex $rc end] {*}[lrange $rp $outer end]]

    set order [list {dummy 0}]
    lappend order {*}[segments rv 0 [expr {$half_vcmi - 1}]]
    lappend order {*}[segments ladder [expr {$half_ladder - 1}] 0]
    lappend order {*}[interleave [segments rdp 0 [expr {$half_rd - 1}]] [segments rdn 0 [expr {$half_rd - 1}]]]
    lappend order {*}$bias
    lappend order {*}[interleave [segments rdn $half_rd [expr {$rd_segments - 1}]] [segments rdp $half_rd [expr {$rd_segments - 1}]]]
    lappend order {*}[segments ladder [expr {2 * $half_ladder - 1}] $half_ladder]
    lappend order {*}[segments rv $half_vcmi [expr {$vcmi_segments - 1}]]
    lappend order {dummy 1}
    return $order
}

# the net at each end of a segment: {bottom top}
proc segment_nets {chain index} {
    global chains
    if {$chain eq "dummy"} {
        return {VSS VSS}
    }
    foreach entry $chains {
        lassign $entry name first last count taps
        if {$name ne $chain} continue
        set before [expr {$index == 0 ? $first : "$chain.j[expr {$index - 1}]"}]
        set after [expr {$index == $count - 1 ? $last : "$chain.j$index"}]
        foreach {junction net} $taps {
            if {$index - 1 == $junction} {set before $net}
            if {$index == $junction} {set after $net}
        }
        # even segments enter at the bottom
        if {$index % 2 == 0} {
            return [list $before $after]
        }
        return [list $after $before]
    }
    error "no chain $chain"
}

# left-edge track assignment, where an interval to the right edge has no end
proc pack {intervals} {
    set tracks {}
    set assigned {}
    foreach interval [lsort -real -index 1 $intervals] {
        lassign $interval net x1 x2
        set placed -1
        for {set k 0} {$k < [llength $tracks]} {incr k} {
            if {[lindex $tracks $k] + 1.0 < $x1} {
                set placed $k
                break
            }
        }
        if {$placed < 0} {
            lappend tracks $x2
            set placed [expr {[llength $tracks] - 1}]
        } else {
            lset tracks $placed $x2
        }
        lappend assigned $net $placed
    }
    return [list [llength $tracks] $assigned]
}

proc resistor_row {x0 y0} {
    global gap pitch track_y channel_nets
    set order [slot_order]
    set count [llength $order]
    place rarray rppd [list w 0.5 l 32 nx $count guard 1 bar 0] $x0 $y0
    refresh_origins

    set ends {}
    foreach {label x y} [terminals rarray] {
        if {[regexp {^R([12])_(\d+)$} $label -> side slot]} {
            lassign [lindex $order $slot] chain index
            lassign [segment_nets $chain $index] bottom top
            set net [expr {$side == 1 ? $top : $bottom}]
            set where [expr {$side == 1 ? "above" : "below"}]
            lappend ends [list $where $net $x $y]
        } elseif {$label eq "B"} {
            lappend ends [list below VSS $x $y]
        }
    }

    # one track for each junction, shared where they do not overlap
    foreach where {below above} {
        array unset span
        foreach end $ends {
            lassign $end side net x
            if {$side ne $where} continue
            if {[string match *.j* $net]} {
                if {![info exists span($net)]} {set span($net) [list $x $x]}
                lassign $span($net) a b
                set span($net) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
            } else {
                if {![info exists span($net)]} {set span($net) [list $x 1e9]}
                lassign $span($net) a b
                set span($net) [list [expr {min($a, $x)}] 1e9]
            }
        }
        set intervals {}
        foreach net [array names span] {
            lappend intervals [list $net {*}$span($net)]
        }
        lassign [pack $intervals] used($where) assignment($where)
    }

    # move the array up over its lower channel
    set y [expr {$y0 + $used(below) * $pitch + $gap}]
    select cell rarray
    lassign [box values] x1 y1 x2 y2
    move to [snap $x1]um [snap $y]um
    select clear
    dict set ::devices rarray bbox [list $x1 $y $x2 [expr {$y2 - $y1 + $y}]]
    refresh_origins
    set top [expr {$y2 - $y1 + $y}]
    set above [expr {$top + $gap}]

    foreach where {below above} base [list $y0 $above] {
        set channel_nets(rarray.$where) {}
        foreach {net k} $assignment($where) {
            set track_y(rarray.$where,$net) [expr {$base + 0.5 + $k * $pitch}]
            lappend channel_nets(rarray.$where) $net
        }
    }
    foreach {label x y} [terminals rarray] {
        if {[regexp {^R([12])_(\d+)$} $label -> side slot]} {
            lassign [lindex $order $slot] chain index
            lassign [segment_nets $chain $index] bottom top
            if {$side == 1} {
                connect rarray.above $top $x $y none
            } else {
                connect rarray.below $bottom $x $y none
            }
        } elseif {$label eq "B"} {
            connect rarray.below VSS [tie_outside rarray $x $y] $y bar
        }
    }
    return [list [expr {$above + $used(above) * $pitch + $gap}] $x2]
}

# input capacitors

set cin_pitch 68.0

# a block of Cin cells: top plates on TopMetal1 down to a bus, bottom plates joined on Metal5
proc cin_block {x0 y0 bus_y bus_x label} {
    global cin_cells cin_columns cin_pitch
    set rows [expr {($cin_cells + $cin_columns - 1) / $cin_columns}]
    set plate 64.5
    for {set k 0} {$k < $cin_cells} {incr k} {
        set column [expr {$k % $cin_columns}]
        set row [expr {$k / $cin_columns}]
        set x [expr {$x0 + $column * $cin_pitch}]
        set y [expr {$y0 + $row * $cin_pitch}]
        box ${x}um ${y}um ${x}um ${y}um
        getcell sielu_cin_unit
        identify $label[format %02d [expr {$k + 1}]]
        move to [snap $x]um [snap $y]um
        select clear
        set centre [expr {$x + 0.6 + $plate / 2}]
        # top plates
        if {$row == 0} {
            rect metal6 [expr {$centre - 3}] $bus_y [expr {$centre + 3}] [expr {$y + 0.72 + 3}]
        } else {
            rect metal6 [expr {$centre - 3}] [expr {$y - $cin_pitch + 0.6 + 64.38 - 3}] [expr {$centre + 3}] [expr {$y + 0.72 + 3}]
        }
        # bottom plates
        set middle [expr {$y + 0.6 + $plate / 2}]
        if {$column > 0} {
            rect metal5 [expr {$x - $cin_pitch + 65.7 - 2}] [expr {$middle - 3}] [expr {$x + 2}] [expr {$middle + 3}]
        }
        if {$column == 0 && $row > 0} {
            set left [expr {$x + 10}]
            rect metal5 $left [expr {$y - $cin_pitch + 65.7 - 2}] [expr {$left + 6}] [expr {$y + 2}]
        }
    }
    set first [expr {$x0 + 0.6 + $plate / 2}]
    rect metal6 [expr {min($first, $bus_x) - 3}] [expr {$bus_y - 1.5}] [expr {max($first + ($cin_columns - 1) * $cin_pitch, $bus_x) + 3}] [expr {$bus_y + 1.5}]
    return [list [expr {$x0 + $cin_columns * $cin_pitch}] [expr {$y0 + $rows * $cin_pitch}]]
}

# wiring

proc draw_routes {spine_x0 forced extra_spans fixed} {
    global connections track_y channel_nets spine_pitch spine_x
    array set members {}
    foreach key [array names track_y] {
        lassign [split $key ,] channel net
        lappend members($net) $channel
    }
    set spines {}
    foreach net [lsort [array names members]] {
        if {[string match *.j* $net]} continue
        if {[llength $members($net)] > 1 || $net in $forced} {
            lappend spines $net
        }
    }
    set k 0
    foreach net $spines {
        if {[dict exists $fixed $net]} {
            set spine_x($net) [dict get $fixed $net]
        } else {
            set spine_x($net) [expr {$spine_x0 + $k * $spine_pitch}]
            incr k
        }
    }

    array set span {}
    foreach connection $connections {
        lassign $connection channel net x y cut
        set ty $track_y($channel,$net)
        if {$cut ne "none"} {pad $cut $x $y}
        rect metal2 [expr {$x - 0.135}] $y [expr {$x + 0.135}] $ty
        via via2 $x $ty
        if {![info exists span($channel,$net)]} {set span($channel,$net) [list $x $x]}
        lassign $span($channel,$net) a b
        set span($channel,$net) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    }

    array set reach {}
    foreach key [array names span] {
        lassign [split $key ,] channel net
        lassign $span($key) a b
        set ty $track_y($key)
        if {[info exists spine_x($net)]} {
            set b [expr {max($b, $spine_x($net))}]
            set a [expr {min($a, $spine_x($net))}]
            via via3 $spine_x($net) $ty
            lappend reach($net) $ty
        }
        rect metal3 [expr {$a - 0.3}] [expr {$ty - 0.15}] [expr {$b + 0.3}] [expr {$ty + 0.15}]
    }
    foreach {net y} $extra_spans {
        lappend reach($net) $y
    }
    foreach net $spines {
        set ys [lsort -real $reach($net)]
        set ::spine_top($net) [lindex $ys end]
        rect metal4 [expr {$spine_x($net) - 0.15}] [expr {[lindex $ys 0] - 0.3}] [expr {$spine_x($net) + 0.15}] [expr {[lindex $ys end] + 0.3}]
    }
    return $spines
}

# TopMetal1 bus down to a spine
proc bus_drop {x y} {
    via via4 $x $y
    rect metal5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    rect via5 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
}

proc label_on {text layer x y} {
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $text c $layer
}

# build

# magic would go on to its prompt after an error, so the build exits with a status of its own
if {[catch {
    foreach stale [glob -nocomplain *.mag] {
        file delete $stale
    }
    exec klayout -zz -r $root/layout/sielu_core_kit.py -rd root=$root -rd step=cin >@ stdout 2>@ stderr
    gds readonly true
    gds read sielu_cin_unit.gds
    load sielu_core -silent
    box 0 0 0 0

    set pair {w 11 l 2 nf 10}
    set pair_dummy {w 11 l 2 nf 2}
    set source_unit {w 10 l 5 nf 2}
    set cascode_unit {w 10 l 1 nf 2}
    set mirror_cascode {w 10 l 5 nf 2}
    set mirror_unit {w 2 l 20 nf 1}
    set pseudo {w 3 l 60 nf 1}

    lassign [resistor_row 0 0] y right

    # nmos mirror, start-up, settle and range switches
    set row {}
    foreach branch {1 2 3} drain {xbias_vn xbias_vg VBPC} {
        foreach unit {A B} {
            lappend row [list XMC$branch$unit sg13_lv_nmos $mirror_cascode $drain xbias_vnc xbias_x$branch VSS]
        }
    }
    foreach branch {1 2 3} {
        foreach unit {A B} {
            lappend row [list XMN$branch$unit sg13_lv_nmos $mirror_unit xbias_x$branch xbias_vn VSS VSS]
        }
    }
    lappend row [list XMSS sg13_lv_nmos $mirror_unit xbias_start xbias_vn VSS VSS]
    lappend row [list XMSI sg13_lv_nmos {w 1 l 1 nf 1} xbias_vg xbias_start xbias_vnc VSS]
    lappend row [list XMSP sg13_lv_nmos {w 0.15 l 0.5 nf 1} xinput_GP SETTLE xinput_VCMI VSS]
    lappend row [list XMSN sg13_lv_nmos {w 0.15 l 0.5 nf 1} xinput_GN SETTLE xinput_VCMI VSS]
    lappend row [list XMHP sg13_lv_nmos {w 1 l 0.13 nf 1} X1P SEL_HIGH xinput_DN VSS]
    lappend row [list XMHN sg13_lv_nmos {w 1 l 0.13 nf 1} X1N SEL_HIGH xinput_DP VSS]
    lappend row [list XMLP sg13_lv_nmos {w 1 l 0.13 nf 1} X1P SEL_LOW xinput_TN VSS]
    lappend row [list XMLN sg13_lv_nmos {w 1 l 0.13 nf 1} X1N SEL_LOW xinput_TP VSS]
    lassign [mos_row 0 $y $row] y x
    set right [expr {max($right, $x)}]

    # pmos reference, tails and vcmi source
    set row [list [list XMSL sg13_lv_pmos {w 0.15 l 100 nf 1} xbias_start VSS VDD VDD]]
    foreach unit {A B} node {ya yb} {
        lappend row [list XMR$unit sg13_lv_pmos $source_unit xbias_$node VBP VDD VDD]
        lappend row [list XMK$unit sg13_lv_pmos $cascode_unit VBP VBPC xbias_$node xbias_$node]
    }
    foreach unit {1 2 3 4} {
        lappend row [list XMT$unit sg13_lv_pmos $source_unit xinput_TM$unit VBP VDD VDD]
        lappend row [list XMC$unit sg13_lv_pmos $cascode_unit xinput_TAIL VBPC xinput_TM$unit xinput_TM$unit]
    }
    lappend row [list XMV sg13_lv_pmos $source_unit xinput_VM VBP VDD VDD]
    lappend row [list XMVC sg13_lv_pmos $cascode_unit xinput_VCMI VBPC xinput_VM xinput_VM]
    lassign [mos_row 0 $y $row] y x
    set right [expr {max($right, $x)}]

    # pseudo-resistors, an antiparallel pair a unit
    set row {}
    for {set unit 1} {$unit <= $pseudo_units} {incr unit} {
        foreach side {P N} gate {xinput_GP xinput_GN} {
            lappend row [list XMR$side${unit}A sg13_lv_pmos $pseudo xinput_VCMI xinput_VCMI $gate $gate]
            lappend row [list XMR$side${unit}B sg13_lv_pmos $pseudo $gate $gate xinput_VCMI $gate]
        }
    }
    lassign [mos_row 0 $y $row] y x
    set right [expr {max($right, $x)}]

    # bias pair, 1x units in the middle of the 8x units
    foreach unit {A B} {
        set row [list [list XMD8${unit}L sg13_lv_pmos $pair_dummy xbias_vs8 xbias_vs8 xbias_vs8 xbias_vs8]]
        foreach k {1 2 3 4} {
            lappend row [list XMP8$unit$k sg13_lv_pmos $pair xbias_vnc xbias_vg xbias_vs8 xbias_vs8]
        }
        lappend row [list XMP1$unit sg13_lv_pmos $pair xbias_vg xbias_vg VDD VDD]
        foreach k {5 6 7 8} {
            lappend row [list XMP8$unit$k sg13_lv_pmos $pair xbias_vnc xbias_vg xbias_vs8 xbias_vs8]
        }
        lappend row [list XMD8${unit}R sg13_lv_pmos $pair_dummy xbias_vs8 xbias_vs8 xbias_vs8 xbias_vs8]
        lassign [mos_row 0 $y $row] y x
        set right [expr {max($right, $x)}]
    }

    # input pair, common centroid between dummies
    set row [list [list XMDL sg13_lv_pmos $pair_dummy xinput_TAIL xinput_TAIL xinput_TAIL xinput_TAIL]]
    foreach unit {XMP1 XMN1 XMN2 XMP2} {
        set side [string index $unit 2]
        lappend row [list $unit sg13_lv_pmos $pair xinput_D$side xinput_G$side xinput_TAIL xinput_TAIL]
    }
    lappend row [list XMDR sg13_lv_pmos $pair_dummy xinput_TAIL xinput_TAIL xinput_TAIL xinput_TAIL]
    lassign [mos_row 0 $y $row] y x
    set right [expr {max($right, $x)}]

    # wiring, then Cin above it
    set spine_x0 [expr {$right + 4}]
    set ports {VDD VSS SEL_HIGH SEL_LOW SETTLE X1P X1N VBP VBPC}
    set probed {xbias_vg xbias_vs8 xbias_vnc xbias_vn xinput_VCMI xinput_GP xinput_GN xinput_TAIL xinput_DP xinput_DN}
    # the gate spines and buses are mirrored about the gap between the Cin blocks
    set bus [expr {$y + 4}]
    set centre [expr {$cin_columns * $cin_pitch + 3}]
    set gates [list xinput_GP [expr {$centre - 4}] xinput_GN [expr {$centre + 4}]]
    set spines [draw_routes $spine_x0 [concat $ports $probed] [list xinput_GP $bus xinput_GN $bus] $gates]
    bus_drop $spine_x(xinput_GP) $bus
    bus_drop $spine_x(xinput_GN) $bus

    set cin_y [expr {$bus + 6}]
    lassign [cin_block 0 $cin_y $bus $spine_x(xinput_GP) XCP] x cin_top
    cin_block [expr {$x + 6}] $cin_y $bus $spine_x(xinput_GN) XCN

    # labels
    foreach net [concat $ports $probed] {
        label_on $net metal4 $spine_x($net) $spine_top($net)
    }
    label_on INP metal5 [expr {10 + 3}] [expr {$cin_y + $cin_pitch - 1}]
    label_on INN metal5 [expr {$x + 6 + 10 + 3}] [expr {$cin_y + $cin_pitch - 1}]

    save sielu_core
    gds write sielu_core_magic.gds
    exec klayout -zz -r $root/layout/sielu_core_kit.py -rd root=$root -rd step=extblock >@ stdout 2>@ stderr
} problem]} {
    puts stderr "sielu_core: $problem"
    exit 1
}
quit -noprompt
