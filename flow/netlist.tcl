# usage: tclsh flow/netlist.tcl 6_final.v 6_final.spef OUT.spice

set ports {clk rst_n range_i settle_i sel_high_o sel_low_o settle_o}
set cell_spice [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]

proc fail {message} {
    puts stderr "netlist: $message"
    exit 1
}

proc read_text {path} {
    if {[catch {open $path r} channel]} {
        fail "can't read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# escaped identifiers lose their backslash, then every odd character becomes an underscore
proc spice_name {name} {
    regsub -all {\\(.)} [string trim $name] {\1} name
    regsub -all {[^A-Za-z0-9_]} $name _ name
    return $name
}

lassign $argv verilog_path spef_path out_path
if {$out_path eq ""} {
    fail "usage: tclsh flow/netlist.tcl 6_final.v 6_final.spef OUT.spice"
}

# kit cells: port order and device count
set cell_ports [dict create]
set cell_devices [dict create]
set current ""
foreach line [split [read_text $cell_spice] \n] {
    set line [string trim $line]
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> cell pins]} {
        set current $cell
        dict set cell_ports $cell [regexp -all -inline {\S+} $pins]
        dict set cell_devices $cell 0
    } elseif {[regexp -nocase {^\.ends} $line]} {
        set current ""
    } elseif {$current ne "" && [regexp {^[A-Za-z]} $line]} {
        dict incr cell_devices $current
    }
}

# routed netlist
set text [read_text $verilog_path]
regsub -all {/\*.*?\*/} $text {} text
regsub -all {//[^\n]*} $text {} text
regsub {endmodule\s*$} [string trim $text] {} text

set module_ports {}
set instances {}
set names [dict create]
foreach statement [split $text ";"] {
    set statement [string trim $statement]
    if {$statement eq ""} {
        continue
    }
    if {[regexp {^module\s+(\S+)\s*\((.*)\)$} $statement -> module port_text]} {
        if {$module ne "sielu_ctrl"} {
            fail "top module is $module, not sielu_ctrl"
        }
        set module_ports [regexp -all -inline {[^\s,]+} $port_text]
    } elseif {[regexp {^(input|output|inout|wire)\s+(.*)$} $statement -> kind declared]} {
        if {[string match {\[*} $declared]} {
            fail "bus declarations are not handled: $statement"
        }
    } elseif {[regexp {^(\S+)\s+(\\\S+|[^\s(]+)\s*\((.*)\)$} $statement -> cell instance connection_text]} {
        set connections [dict create]
        foreach {-> pin net} [regexp -all -inline {\.(\w+)\s*\(([^()]*)\)} $connection_text] {
            dict set connections $pin [string trim $net]
        }
        lappend instances [list $cell [string trim $instance] $connections]
    } else {
        fail "statement not understood: $statement"
    }
}
if {[lsort $module_ports] ne [lsort $ports]} {
    fail "ports of sielu_ctrl are $module_ports"
}

# spef wire loads, in fF
set spef_names [dict create]
set loads [dict create]
set scale ""
foreach line [split [read_text $spef_path] \n] {
    if {[regexp {^\*C_UNIT\s+(\S+)\s+(\S+)} $line -> factor unit]} {
        switch -- [string toupper $unit] {
            PF {set scale [expr {$factor * 1000.0}]}
            FF {set scale [expr {$factor * 1.0}]}
            default {fail "capacitance unit $unit not handled"}
        }
    } elseif {[regexp {^(\*[0-9]+)\s+(\S+)$} $line -> key name]} {
        dict set spef_names $key $name
    } elseif {[regexp {^\*D_NET\s+(\S+)\s+(\S+)} $line -> key total]} {
        if {$scale eq ""} {
            fail "no C_UNIT ahead of the nets in $spef_path"
        }
        if {[dict exists $spef_names $key]} {
            set key [dict get $spef_names $key]
        }
        dict set loads [spice_name $key] [expr {$total * $scale}]
    }
}
if {[dict size $loads] == 0} {
    fail "no nets in $spef_path"
}

# instances of cells with devices
set body {}
set nets [dict create]
foreach name [concat $ports VDD VSS] {
    dict set nets $name $name
}
foreach instance $instances {
    lassign $instance cell name connections
    if {![dict exists $cell_ports $cell]} {
        fail "cell $cell is not in $cell_spice"
    }
    if {[dict get $cell_devices $cell] == 0} {
        continue
    }
    set instance_name x[spice_name $name]
    if {[dict exists $names $instance_name]} {
        fail "instances $name and [dict get $names $instance_name] share the name $instance_name"
    }
    dict set names $instance_name $name
    set nodes {}
    foreach pin [dict get $cell_ports $cell] {
        if {$pin eq "VDD" || $pin eq "VSS"} {
            lappend nodes $pin
            continue
        }
        set net ""
        if {[dict exists $connections $pin]} {
            set net [dict get $connections $pin]
        }
        if {$net eq ""} {
            # an open pin gets a node of its own
            set node nc_[spice_name $name]_$pin
        } elseif {[regexp {^[0-9]+'} $net]} {
            fail "constant $net on $name/$pin"
        } else {
            set node [spice_name $net]
            if {[dict exists $nets $node] && [dict get $nets $node] ne $net} {
                fail "nets $net and [dict get $nets $node] share the node $node"
            }
            dict set nets $node $net
        }
        lappend nodes $node
    }
    lappend body "$instance_name [join $nodes] $cell"
}

set out [open $out_path w]
puts $out "* sielu_ctrl as routed kit cells with grounded wire loads"
puts $out "* generated by flow/netlist.tcl from 6_final.v and 6_final.spef of flow/run.sh, do not edit"
puts $out "* wire loads are the total net capacitance from OpenRCX with the platform's rcx_patterns.rules"
puts $out ""
puts $out ".subckt sielu_ctrl [join $ports] VDD VSS"
foreach line $body {
    puts $out $line
}
puts $out ""
foreach node [lsort [dict keys $loads]] {
    if {![dict exists $nets $node]} {
        continue
    }
    set load [format %.3f [dict get $loads $node]]
    if {$load > 0} {
        puts $out "c$node $node VSS ${load}f"
    }
}
puts $out ".ends sielu_ctrl"
close $out
