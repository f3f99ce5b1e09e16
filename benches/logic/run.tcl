#!/usr/bin/env tclsh

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set bench $root/benches/logic
set cells $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

if {[info exists env(SIGNOFF_DIR)]} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work $root/build/logic
}
file mkdir $work

# -model and -rtl take other sources, -netlist a routed netlist or none
array set option [list -model $root/model/sielu_channel.sv -rtl $root/rtl/sielu_ctrl.sv -netlist ""]
foreach {name value} $argv {
    if {![info exists option($name)]} {
        puts stderr "run.tcl: unknown option $name"
        exit 2
    }
    set option($name) $value
}

proc stop {message} {
    puts stderr "logic: $message"
    exit 1
}

proc compile {output top sources} {
    global work bench
    if {[catch {exec iverilog -g2012 -I $bench -o $work/$output -s $top {*}$sources 2>@1} log]} {
        puts stderr $log
        stop "$output does not compile"
    }
}

# Runs one simulation into its log and returns the log. Only the failure lines reach stdout,
# and none of them has the form of a figure.
proc simulate {image} {
    global work
    set log $work/[file rootname $image].log
    if {[catch {exec vvp -n $work/$image > $log 2>@1}]} {
        stop "$image stopped, see $log"
    }
    set file [open $log]
    set text [read $file]
    close $file
    set shown 0
    foreach line [split $text \n] {
        if {[regexp {^(FAIL|UNKNOWN) } $line] && [incr shown] <= 20} {
            puts "[file rootname $image]: $line"
        }
    }
    return [list $image $text]
}

proc count {run name} {
    lassign $run image text
    set found [regexp -all -line -inline "^$name = (\\d+)\$" $text]
    if {[llength $found] != 2} {
        stop "$image printed no single '$name' count"
    }
    return [lindex $found 1]
}

# Icarus can't parse the kit models' specify blocks (an ifnone on an edge-sensitive path), so
# a copy without them is compiled, with each timing check's delayed net tied to its own pin.
proc strip_timing {source target} {
    set file [open $source]
    set text [read $file]
    close $file
    set skip 0
    set out ""
    foreach line [split $text \n] {
        if {$skip} {
            if {[regexp {^\s*endspecify\y} $line]} {set skip 0}
            continue
        }
        if {[regexp {^\s*specify\y} $line]} {
            set skip 1
            continue
        }
        append out $line \n
        if {[regexp {^\s*wire\s+(delayed_\w+(\s*,\s*delayed_\w+)*)\s*;} $line -> names]} {
            foreach net [split [string map {" " ""} $names] ,] {
                append out "\tassign $net = [string range $net 8 end];\n"
            }
        }
    }
    if {$skip || ![regexp {module sg13g2_dfrbpq_1\y} $out]} {
        stop "the kit's cell models in $source could not be read"
    }
    set file [open $target w]
    puts -nonewline $file $out
    close $file
}

proc find_netlist {folder} {
    set found {}
    foreach path [glob -nocomplain -directory $folder *] {
        if {[file isdirectory $path]} {
            lappend found {*}[find_netlist $path]
        } elseif {[file tail $path] eq "6_final.v"} {
            lappend found $path
        }
    }
    return $found
}

# channel model bench
compile channel.vvp channel_tb [list $bench/channel_tb.sv $option(-model) $option(-rtl)]
set run [simulate channel.vvp]
set failures [count $run failures]

# reset test on the rtl
compile reset.vvp reset_tb [list $bench/reset_tb.sv $option(-rtl)]
set unknown [count [simulate reset.vvp] unknown_outputs]

# both again on the routed netlist, where the flow has left one
set netlist $option(-netlist)
if {$netlist eq ""} {
    set netlist [find_netlist $root/build/flow]
    if {[llength $netlist] > 1} {
        stop "more than one routed netlist under build/flow: $netlist"
    }
}
if {$netlist ne "" && $netlist ne "none"} {
    if {![file readable $netlist]} {
        stop "no routed netlist at $netlist"
    }
    strip_timing $cells/sg13g2_stdcell.v $work/sg13g2_stdcell.v
    compile reset_netlist.vvp reset_tb [list $bench/reset_tb.sv $netlist $work/sg13g2_stdcell.v $cells/sg13g2_udp.v]
    incr unknown [count [simulate reset_netlist.vvp] unknown_outputs]
    compile channel_netlist.vvp channel_tb [list $bench/channel_tb.sv $option(-model) $netlist $work/sg13g2_stdcell.v $cells/sg13g2_udp.v]
    set netlist_failures [count [simulate channel_netlist.vvp] failures]
    puts "note: reset test and channel bench also run on $netlist"
    puts "netlist_checked = 1"
    puts "netlist_failures = $netlist_failures"
} else {
    puts "note: no routed netlist under build/flow, so the reset test ran on the rtl alone"
    puts "netlist_checked = 0"
}

puts "failures = $failures"
puts "unknown_outputs = $unknown"
