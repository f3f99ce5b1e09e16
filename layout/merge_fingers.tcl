# usage: tclsh layout/merge_fingers.tcl MAGIC_NETLIST OWN_NETLIST
#
# Writes the drawn core's own extraction: Magic's netlist with the fingers of each multi-finger
# transistor joined back into one device of ng fingers, as the schematic has it. Magic gives every
# finger its own instance, and evaluating them one by one made the channel transient cost 2.2 times
# as much CPU as the joined netlist. Every capacitor, resistor and net of Magic's netlist is kept, and
# the junction areas and perimeters of the fingers are summed on the nets they touch.

set mos_models {sg13_lv_pmos sg13_lv_nmos}

proc fail {message} {
    puts stderr "merge_fingers: $message"
    exit 1
}

# a spice number with an optional scale letter
proc value {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3}
    if {[regexp {^([-+0-9.eE]+)([fpnumk]?)$} $text -> mantissa scale] && [string is double -strict $mantissa]} {
        return [expr {$mantissa * ($scale eq "" ? 1.0 : [dict get $scales $scale])}]
    }
    fail "not a number: $text"
}

proc capacitance {lines} {
    set total 0.0
    set count 0
    foreach line $lines {
        if {[regexp -nocase {^c\S*\s+\S+\s+\S+\s+(\S+)} $line -> size]} {
            set total [expr {$total + [value $size]}]
            incr count
        }
    }
    return [list $count $total]
}

if {[llength $argv] != 2} {
    fail "usage: tclsh layout/merge_fingers.tcl MAGIC_NETLIST OWN_NETLIST"
}
lassign $argv source target
if {[catch {open $source r} handle]} {
    fail "can't read $source"
}
set lines [split [string trimright [read $handle]] \n]
close $handle
if {![llength [lsearch -all -regexp $lines {^\.subckt\s}]]} {
    fail "$source holds no subcircuit"
}

# group the fingers: same model, gate, bulk, length and the same two channel nets either way round
set output {}
set groups [dict create]
set order {}
set fingers 0
foreach line $lines {
    if {[string index $line 0] eq "+"} {
        fail "continuation lines are not expected in Magic's netlist: $line"
    }
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] < 6 || [lindex $words 5] ni $mos_models} {
        if {[lindex $words 0] eq ".ends"} {
            lappend output @DEVICES@
        }
        lappend output $line
        continue
    }
    lassign $words name drain gate source bulk model
    set parameters [dict create]
    foreach word [lrange $words 6 end] {
        if {![regexp {^([a-z_]+)=(\S+)$} $word -> key setting]} {
            fail "unread parameter '$word' of $name"
        }
        dict set parameters $key $setting
    }
    foreach key {w l ad as pd ps} {
        if {![dict exists $parameters $key]} {
            fail "$name has no $key"
        }
    }
    set others [dict remove $parameters w ad as pd ps]
    set key [list $model $gate $bulk [lsort [list $drain $source]] [lsort -stride 2 $others]]
    if {![dict exists $groups $key]} {
        lappend order $key
        dict set groups $key [list $name $drain $source $others]
        dict set sums $key {w 0.0 ad 0.0 as 0.0 pd 0.0 ps 0.0 ng 0}
    }
    lassign [dict get $groups $key] - first_drain
    set sum [dict get $sums $key]
    dict set sum w [expr {[dict get $sum w] + [value [dict get $parameters w]]}]
    # a finger turned round puts its drain junction on the first finger's source
    if {$drain eq $first_drain} {
        set on_drain {ad pd}
        set on_source {as ps}
    } else {
        set on_drain {as ps}
        set on_source {ad pd}
    }
    foreach own $on_drain to {ad pd} {
        dict set sum $to [expr {[dict get $sum $to] + [value [dict get $parameters $own]]}]
    }
    foreach own $on_source to {as ps} {
        dict set sum $to [expr {[dict get $sum $to] + [value [dict get $parameters $own]]}]
    }
    dict incr sum ng
    dict set sums $key $sum
    incr fingers
}
if {[llength [lsearch -all -exact $output @DEVICES@]] != 1} {
    fail "$source must hold exactly one subcircuit"
}

set devices {}
foreach key $order {
    lassign [dict get $groups $key] name drain source others
    lassign $key model gate bulk
    set sum [dict get $sums $key]
    set line [format "%s %s %s %s %s %s w=%.6g l=%s ng=%d ad=%.6g as=%.6g pd=%.6g ps=%.6g" \
        $name $drain $gate $source $bulk $model [dict get $sum w] [dict get $others l] [dict get $sum ng] \
        [dict get $sum ad] [dict get $sum as] [dict get $sum pd] [dict get $sum ps]]
    dict for {parameter setting} [dict remove $others l] {
        append line " $parameter=$setting"
    }
    lappend devices $line
}
set at [lsearch -exact $output @DEVICES@]
set output [lreplace $output $at $at {*}$devices]
set output [linsert $output 1 "* joined by layout/merge_fingers.tcl from Magic's netlist, one device a multi-finger transistor"]

set handle [open $target w]
puts $handle [join $output \n]
close $handle

lassign [capacitance $lines] magic_count magic_total
lassign [capacitance $output] own_count own_total
puts [format "merge_fingers: %d transistor fingers joined into %d devices" $fingers [llength $devices]]
puts [format "merge_fingers: wiring capacitance %.4f pF in %d capacitors, Magic's %.4f pF in %d" \
    [expr {$own_total * 1e12}] $own_count [expr {$magic_total * 1e12}] $magic_count]
