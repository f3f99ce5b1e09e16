package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]

# netlist lines with continuations joined, comments and inline '$' remarks dropped, lower case
proc netlist_lines {text} {
    set lines {}
    foreach raw [split $text \n] {
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set line [string trim [lindex [split $line \$] 0]]
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "fixtures: continuation with no line before it"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines [string tolower $line]
    }
    return $lines
}

# an element as {name nodes value}: the nodes, then the cell or value with its parameters
proc element {line} {
    set words [regexp -all -inline {\S+} $line]
    set name [lindex $words 0]
    switch -- [string index $name 0] {
        x {
            set plain {}
            set parameters {}
            foreach word [lrange $words 1 end] {
                if {[string first = $word] >= 0} {
                    lappend parameters $word
                } else {
                    lappend plain $word
                }
            }
            if {[llength $plain] < 2} {
                error "fixtures: instance with no nodes: $line"
            }
            return [list $name [lrange $plain 0 end-1] [list [lindex $plain end] {*}[lsort $parameters]]]
        }
        c - r - l {
            if {[llength $words] < 4} {
                error "fixtures: two-terminal element without a value: $line"
            }
            return [list $name [lrange $words 1 2] [lrange $words 3 end]]
        }
        default {
            error "fixtures: element of no known kind: $line"
        }
    }
}

# the ports and elements of one subcircuit in a netlist text
proc subcircuit {text cell} {
    set ports ""
    set body {}
    set inside 0
    foreach line [netlist_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq $cell} {
            set ports [lrange $words 2 end]
            set inside 1
        } elseif {$inside && [lindex $words 0] eq ".ends"} {
            return [list $ports $body]
        } elseif {$inside} {
            lappend body [element $line]
        }
    }
    error "fixtures: no subcircuit $cell"
}

# elements outside every subcircuit of a deck, dot lines left out
proc top_elements {text} {
    set elements {}
    set depth 0
    foreach line [netlist_lines $text] {
        set word [lindex [regexp -all -inline {\S+} $line] 0]
        switch -- $word {
            .subckt { incr depth }
            .ends { incr depth -1 }
            default {
                if {$depth == 0 && [string index $word 0] ne "."} {
                    lappend elements [element $line]
                }
            }
        }
    }
    return $elements
}

# elements of a subcircuit with the instances named in expand replaced by their contents, its
# ports renamed by map and its inner nets kept by name; a leaf name met twice is an error
proc flatten {text cell map expand} {
    lassign [subcircuit $text $cell] ports body
    set result {}
    foreach item $body {
        lassign $item name nodes value
        set mapped {}
        foreach node $nodes {
            lappend mapped [expr {[dict exists $map $node] ? [dict get $map $node] : $node}]
        }
        set child [lindex $value 0]
        if {[string index $name 0] eq "x" && $child in $expand} {
            lassign [subcircuit $text $child] child_ports -
            if {[llength $child_ports] != [llength $mapped]} {
                error "fixtures: $name gives $child [llength $mapped] nodes for [llength $child_ports] ports"
            }
            set child_map {}
            foreach port $child_ports node $mapped {
                dict set child_map $port $node
            }
            lappend result {*}[flatten $text $child $child_map $expand]
        } else {
            lappend result [list $name $mapped $value]
        }
    }
    set names {}
    foreach item $result {
        if {[lindex $item 0] in $names} {
            error "fixtures: two elements named [lindex $item 0] after flattening $cell"
        }
        lappend names [lindex $item 0]
    }
    return $result
}

# differences between the deliverable's elements and the fixture's: each must be in the fixture with
# the same nodes and value, and the fixture instantiates no block of the ip that the deliverable lacks
proc differences {expected fixture blocks} {
    set found {}
    foreach item $fixture {
        dict set found [lindex $item 0] $item
    }
    set report {}
    foreach item $expected {
        set name [lindex $item 0]
        if {![dict exists $found $name]} {
            lappend report "$name is missing"
        } elseif {[dict get $found $name] ne $item} {
            lappend report "$name is [lrange [dict get $found $name] 1 end], not [lrange $item 1 end]"
        }
    }
    set names [lmap item $expected {lindex $item 0}]
    foreach item $fixture {
        if {[lindex [lindex $item 2] 0] in $blocks && [lindex $item 0] ni $names} {
            lappend report "[lindex $item 0] is an extra [lindex [lindex $item 2] 0]"
        }
    }
    return $report
}

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

set blocks {sielu_core sielu_gain2 sielu_buffer sielu_ctrl sielu_amplifier sielu_channel}
set deliverable "[read_text $root/spice/sielu_amplifier.spice]\n[read_text $root/spice/sielu_channel.spice]"
set amplifier_fixture [read_text $root/benches/lib/amplifier.sp]
set channel_fixture [read_text $root/benches/lib/channel.sp]

# the fixtures' nets for the deliverable's ports; inner nets keep their names
set amplifier_ports {vdd vdd vss 0 inp inp inn inn outp outp outn outn sel_high sel_high sel_low sel_low settle settle_int}
set channel_ports {vdd vdd vss 0 inp inp inn inn outp outp outn outn range range settle settle clk clk rst_n rst_n}

# the fixtures against the deliverable netlists
test fixture-amplifier {the amplifier fixture holds sielu_amplifier's blocks, connections and wire loads} -body {
    differences [flatten $deliverable sielu_amplifier $amplifier_ports {}] [top_elements $amplifier_fixture] $blocks
} -result {}

test fixture-channel {the channel fixture holds sielu_channel's and sielu_amplifier's blocks, connections and wire loads} -body {
    differences [flatten $deliverable sielu_channel $channel_ports sielu_amplifier] [top_elements $channel_fixture] $blocks
} -result {}

# the comparison catches a slip
test fixture-swapped-nets {two nets swapped on the second stage are reported} -body {
    set slipped [string map {"xgain2 vdd 0 x1p x1n" "xgain2 vdd 0 x1n x1p"} $amplifier_fixture]
    differences [flatten $deliverable sielu_amplifier $amplifier_ports {}] [top_elements $slipped] $blocks
} -result {{xgain2 is {vdd 0 x1n x1p x2p x2n vbp vbpc} sielu_gain2, not {vdd 0 x1p x1n x2p x2n vbp vbpc} sielu_gain2}}

test fixture-missing-load {a wire load left out is reported} -body {
    set slipped [string map {"cx2n x2n 0 20f\n" ""} $channel_fixture]
    differences [flatten $deliverable sielu_channel $channel_ports sielu_amplifier] [top_elements $slipped] $blocks
} -result {{cx2n is missing}}

test fixture-load-value {a wire load of another value is reported} -body {
    set slipped [string map {"cvbp vbp 0 40f" "cvbp vbp 0 4f"} $amplifier_fixture]
    differences [flatten $deliverable sielu_amplifier $amplifier_ports {}] [top_elements $slipped] $blocks
} -result {{cvbp is {vbp 0} 4f, not {vbp 0} 40f}}

test fixture-extra-block {a block instantiated twice is reported} -body {
    set slipped "$amplifier_fixture\nxgain2b vdd 0 x1p x1n x2p x2n vbp vbpc sielu_gain2\n"
    differences [flatten $deliverable sielu_amplifier $amplifier_ports {}] [top_elements $slipped] $blocks
} -result {{xgain2b is an extra sielu_gain2}}

test fixture-no-subcircuit {a netlist without the subcircuit fails} -body {
    flatten "* empty\n" sielu_amplifier $amplifier_ports {}
} -returnCodes error -result {fixtures: no subcircuit sielu_amplifier}

test fixture-garbled-element {an element of no known kind fails} -body {
    top_elements "q1 a b c npn\n"
} -returnCodes error -result {fixtures: element of no known kind: q1 a b c npn}

test fixture-port-count {an instance with the wrong node count fails} -body {
    set text ".subckt outer a b\nxinner a inner_cell\n.ends\n.subckt inner_cell p q\nr1 p q 1k\n.ends\n"
    flatten $text outer {} inner_cell
} -returnCodes error -result {fixtures: xinner gives inner_cell 1 nodes for 2 ports}

cleanupTests
