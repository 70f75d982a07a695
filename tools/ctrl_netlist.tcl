#!/usr/bin/env tclsh
# SPICE netlist of the EBERS controller from its Yosys JSON, on the sky130_fd_sc_hd cells

package require Tcl 8.6

proc fail {message} {
    puts stderr "ctrl_netlist: $message"
    exit 1
}

if {[catch {package require json}]} {
    fail "the json package of tcllib is missing (apt-get install tcllib)"
}

if {[llength $argv] ni {2 3}} {
    puts stderr "usage: tclsh tools/ctrl_netlist.tcl NETLIST.json OUT.spice ?ORDER.json?"
    exit 2
}
lassign $argv json_path spice_path order_path

if {![info exists ::env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set kit_spice [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
set prefix sky130_fd_sc_hd__
set buffer ${prefix}buf_1
set supplies {VPWR vdd VPB vdd VGND vss VNB vss}

# Kit pin order
proc read_kit {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path: $channel"
    }
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text " " text
    set pins [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s*(.*)$} $line -> name rest]} {
            dict set pins $name [regexp -all -inline {\S+} $rest]
        }
    }
    if {[dict size $pins] == 0} {
        fail "no .subckt line in $path"
    }
    return $pins
}

# Legal node and instance names
proc legal {name} {
    regsub -all {[^A-Za-z0-9_]} $name _ name
    if {$name eq "" || [string is digit [string index $name 0]]} {
        set name n$name
    }
    return $name
}

proc claim {name} {
    global taken
    set base $name
    set count 1
    while {[dict exists $taken [string tolower $name]]} {
        set name ${base}_$count
        incr count
    }
    dict set taken [string tolower $name] 1
    return $name
}

proc port_bit_names {name port} {
    set bits [dict get $port bits]
    set width [llength $bits]
    if {$width == 1} {
        return [list [legal $name]]
    }
    set offset 0
    if {[dict exists $port offset]} {
        set offset [dict get $port offset]
    }
    set upto [expr {[dict exists $port upto] && [dict get $port upto]}]
    set names {}
    for {set i 0} {$i < $width} {incr i} {
        set index [expr {$upto ? $offset + $width - 1 - $i : $offset + $i}]
        lappend names [legal $name$index]
    }
    return $names
}

proc net_of {bit where} {
    global nets
    switch -- $bit {
        0 { return vss }
        1 { return vdd }
        x - z { fail "$where is tied to '$bit'" }
    }
    if {![dict exists $nets $bit]} {
        fail "$where uses net $bit, which no netname declares"
    }
    return [dict get $nets $bit]
}

# Node lists wrapped on continuation lines
proc wrapped {head nodes tail} {
    set lines {}
    set line $head
    set count 0
    foreach node $nodes {
        if {$count == 10} {
            lappend lines $line
            set line "+"
            set count 0
        }
        append line " $node"
        incr count
    }
    if {$tail ne ""} {
        append line " $tail"
    }
    lappend lines $line
    return [join $lines \n]
}

# Yosys JSON, its top module
proc top_module {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path: $channel"
    }
    set text [read $channel]
    close $channel
    if {[catch {json::json2dict $text} design] || ![dict exists $design modules]} {
        fail "$path is not a Yosys JSON netlist"
    }
    if {[catch {
        set modules [dict get $design modules]
        set top ""
        set designs {}
        dict for {name module} $modules {
            set attributes {}
            if {[dict exists $module attributes]} {
                set attributes [dict get $module attributes]
            }
            if {[dict exists $attributes blackbox]} continue
            lappend designs $name
            if {[dict exists $attributes top] && [string trimleft [dict get $attributes top] 0] ne ""} {
                set top $name
            }
        }
        if {$top eq "" && [llength $designs] == 1} {
            set top [lindex $designs 0]
        }
        if {$top eq ""} {
            error "no top module"
        }
        set module [dict get $modules $top]
        foreach key {ports cells netnames} {
            dict get $module $key
        }
    } message]} {
        fail "$path is not a Yosys JSON netlist ($message)"
    }
    return [list $top $module $modules]
}

lassign [top_module $json_path] top module modules
set ports [dict get $module ports]
set cells [dict get $module cells]
set netnames [dict get $module netnames]
set kit_pins [read_kit $kit_spice]

# Port order of the subcircuit
# A routed netlist lists its ports in its own order, so the order of the source, from
# the third argument, is kept where one is given.
set port_order [dict keys $ports]
if {$order_path ne ""} {
    lassign [top_module $order_path] order_top order_module
    set port_order [dict keys [dict get $order_module ports]]
    if {[lsort $port_order] ne [lsort [dict keys $ports]]} {
        fail "the ports of $order_path differ from those of $json_path"
    }
    foreach name $port_order {
        set width [llength [dict get $order_module ports $name bits]]
        if {$width != [llength [dict get $ports $name bits]]} {
            fail "port $name is $width bits wide in $order_path but not in $json_path"
        }
    }
}

# Port nets
# Inputs name their nets first. An output that shares a net with an earlier port, or sits on a
# constant, gets its own node driven through a kit buffer, because ngspice has no zero-ohm link.
set taken [dict create 0 1 gnd 1 vdd 1 vss 1]
set nets [dict create]
set port_nodes {}
set buffers {}
foreach pass {input output} {
    dict for {name port} $ports {
        set direction [dict get $port direction]
        if {($pass eq "input") != ($direction ne "output")} continue
        foreach bit [dict get $port bits] node [port_bit_names $name $port] {
            if {[dict exists $taken [string tolower $node]]} {
                fail "port node $node of $name clashes with another node or a supply"
            }
            dict set taken [string tolower $node] 1
            if {$bit in {0 1 x z} || [dict exists $nets $bit]} {
                if {$direction ne "output"} {
                    fail "input port $name shares net $bit with another port or a constant"
                }
                lappend buffers $node [net_of $bit "port $name"]
            } else {
                dict set nets $bit $node
            }
        }
    }
}
foreach name $port_order {
    lappend port_nodes {*}[port_bit_names $name [dict get $ports $name]]
}

# Inner nets
foreach hidden {0 1} {
    dict for {name netname} $netnames {
        if {[dict get $netname hide_name] != $hidden} continue
        set bits [dict get $netname bits]
        set index 0
        foreach bit $bits {
            if {$bit ni {0 1 x z} && ![dict exists $nets $bit]} {
                if {$hidden} {
                    dict set nets $bit [claim n$bit]
                } elseif {[llength $bits] == 1} {
                    dict set nets $bit [claim [legal $name]]
                } else {
                    dict set nets $bit [claim [legal $name$index]]
                }
            }
            incr index
        }
    }
}

# Instances
set lines {}
set used {}
dict for {name cell} $cells {
    set type [dict get $cell type]
    if {![string match ${prefix}* $type] || ![dict exists $kit_pins $type]} {
        fail "cell $name of type $type is not in $kit_spice"
    }
    set connections [dict get $cell connections]
    set directions {}
    if {[dict exists $cell port_directions]} {
        set directions [dict get $cell port_directions]
    }
    if {[dict exists $modules $type ports]} {
        dict for {pin port} [dict get $modules $type ports] {
            dict set directions $pin [dict get $port direction]
        }
    }

    # Instances are named after their first output net where Yosys left no name.
    set instance [legal $name]
    if {[dict get $cell hide_name]} {
        set instance u[dict size $lines]
        dict for {pin bits} $connections {
            if {[dict exists $directions $pin] && [dict get $directions $pin] eq "output"
                && [llength $bits] == 1 && [dict exists $nets [lindex $bits 0]]} {
                set instance [dict get $nets [lindex $bits 0]]
                break
            }
        }
    }
    set instance [claim x$instance]

    set nodes {}
    foreach pin [dict get $kit_pins $type] {
        if {[dict exists $supplies $pin]} {
            lappend nodes [dict get $supplies $pin]
        } elseif {[dict exists $connections $pin]} {
            set bits [dict get $connections $pin]
            if {[llength $bits] != 1} {
                fail "pin $pin of cell $name has [llength $bits] bits"
            }
            lappend nodes [net_of [lindex $bits 0] "pin $pin of cell $name"]
        } elseif {[dict exists $directions $pin] && [dict get $directions $pin] eq "output"} {
            lappend nodes [claim ${instance}_[legal $pin]]
        } else {
            fail "pin $pin of cell $name ($type) is not connected"
        }
    }
    dict for {pin bits} $connections {
        if {$pin ni [dict get $kit_pins $type]} {
            fail "cell $name connects pin $pin, which $type does not have"
        }
    }
    dict set lines $instance [wrapped $instance $nodes $type]
}

foreach {node source} $buffers {
    if {![dict exists $kit_pins $buffer]} {
        fail "$buffer is not in $kit_spice"
    }
    set instance [claim xbuf_$node]
    set nodes {}
    foreach pin [dict get $kit_pins $buffer] {
        switch -- $pin {
            A { lappend nodes $source }
            X { lappend nodes $node }
            default { lappend nodes [dict get $supplies $pin] }
        }
    }
    dict set lines $instance [wrapped $instance $nodes $buffer]
}

# Deck
set deck [list "* Generated by tools/ctrl_netlist.tcl from [file tail $json_path], do not edit"]
lappend deck [wrapped ".subckt [legal $top]" [concat $port_nodes vdd vss] ""]
dict for {instance line} $lines {
    lappend deck $line
}
lappend deck ".ends [legal $top]"

set temporary $spice_path.tmp
if {[catch {
    set channel [open $temporary w]
    puts $channel [join $deck \n]
    close $channel
    file rename -force $temporary $spice_path
} message]} {
    fail "cannot write $spice_path: $message"
}
puts "ctrl_netlist: [dict size $lines] instances in $spice_path"
