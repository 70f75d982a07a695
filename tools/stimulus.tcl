#!/usr/bin/env tclsh
# Writes the pin stimulus and the expected reads of one macro testbench.
# Usage: tclsh tools/stimulus.tcl PATTERN|harness OUTPUT_FOLDER

proc checkerboard {word inverse} {
    # bit j of word w is set where w + j is even, so neighbours differ both ways
    set data 0
    for {set bit 0} {$bit < 16} {incr bit} {
        if {($word + $bit + $inverse) % 2 == 0} {
            set data [expr {$data | (1 << $bit)}]
        }
    }
    return $data
}

# Each cycle is {operation address data}
proc pattern {name} {
    set cycles [list {reset 0 0} {reset 0 0}]
    switch -- $name {
        march {
            foreach inverse {0 1} {
                for {set word 0} {$word < 16} {incr word} {
                    lappend cycles [list write $word [checkerboard $word $inverse]]
                }
                for {set word 0} {$word < 16} {incr word} {
                    lappend cycles [list read $word [checkerboard $word $inverse]]
                }
            }
            lappend cycles {idle 0 0}
        }
        address {
            # one bit a word, so two rows that share a wordline can never agree
            for {set word 0} {$word < 16} {incr word} {
                lappend cycles [list write $word [expr {1 << $word}]]
            }
            for {set word 0} {$word < 16} {incr word} {
                lappend cycles [list read $word [expr {1 << $word}]]
            }
            lappend cycles {idle 0 0}
        }
        read {
            # The far word 15 is read right after word 0, which differs in every
            # address bit and holds the inverse data, so every address flop, both
            # predecode pairs and all 16 outputs switch: the costliest legal read.
            foreach data {0x5555 0xaaaa} {
                set inverse [expr {$data ^ 0xffff}]
                lappend cycles [list write 15 $data] [list write 0 $inverse]
                lappend cycles [list read 0 $inverse] [list read 15 $data]
            }
            lappend cycles {idle 0 0}
        }
        standby {
            for {set word 0} {$word < 16} {incr word} {
                lappend cycles [list write $word [checkerboard $word 0]]
            }
        }
        power_up {
            # reset alone, then one idle cycle
            lappend cycles {idle 0 0}
        }
        default {
            error "unknown pattern '$name'"
        }
    }
    return $cycles
}

# Level of each input pin in each cycle
proc levels {cycles} {
    set pins [list ce we addr0 addr1 addr2 addr3]
    for {set bit 0} {$bit < 16} {incr bit} {
        lappend pins din$bit
    }
    foreach pin $pins {
        set level($pin) {}
    }
    foreach cycle $cycles {
        lassign $cycle operation address data
        set access [expr {$operation in {read write}}]
        lappend level(ce) $access
        lappend level(we) [expr {$operation eq "write"}]
        for {set bit 0} {$bit < 4} {incr bit} {
            lappend level(addr$bit) [expr {$access ? ($address >> $bit) & 1 : 0}]
        }
        for {set bit 0} {$bit < 16} {incr bit} {
            lappend level(din$bit) [expr {$operation eq "write" ? ($data >> $bit) & 1 : 0}]
        }
    }
    return [list $pins [array get level]]
}

proc volts {bit} {
    expr {$bit ? "{vdd}" : "0"}
}

# An input holds its level only from tsu before its edge to thd after it.
# Between windows it takes the inverse of the level it leaves, then the inverse
# of the level it goes to, so a late or early sample reads wrong data.
proc window_source {pin values} {
    set points [list "0 [volts [expr {1 - [lindex $values 0]}]]"]
    set count [llength $values]
    for {set k 0} {$k < $count} {incr k} {
        set value [lindex $values $k]
        set edge "t0+$k*tp"
        lappend points "{$edge-tsu-tr} [volts [expr {1 - $value}]]"
        lappend points "{$edge-tsu} [volts $value]"
        lappend points "{$edge+thd} [volts $value]"
        lappend points "{$edge+thd+tr} [volts [expr {1 - $value}]]"
        if {$k + 1 < $count} {
            set next [lindex $values [expr {$k + 1}]]
            set middle "$edge+0.5*(tp+thd-tsu)"
            lappend points "{$middle} [volts [expr {1 - $value}]]"
            lappend points "{$middle+tr} [volts [expr {1 - $next}]]"
        }
    }
    return [source_lines $pin $points]
}

# An input moves once a cycle, to its next level just after the hold time, as
# a user's flops would drive it. The energy of a read then carries no extra
# input edges.
proc hold_source {pin values} {
    set points [list "0 [volts [lindex $values 0]]"]
    set count [llength $values]
    for {set k 0} {$k + 1 < $count} {incr k} {
        set value [lindex $values $k]
        set next [lindex $values [expr {$k + 1}]]
        set edge "t0+$k*tp"
        lappend points "{$edge+thd} [volts $value]" "{$edge+thd+tr} [volts $next]"
    }
    return [source_lines $pin $points]
}

proc clock_source {count} {
    set points [list "0 0"]
    for {set k 0} {$k < $count} {incr k} {
        set edge "t0+$k*tp"
        lappend points "{$edge} 0" "{$edge+tr} {vdd}" "{$edge+th} {vdd}" "{$edge+th+tr} 0"
    }
    return [source_lines clk $points]
}

# Reset is held through the first two cycles and released in the second low phase
proc reset_source {} {
    return [source_lines rst_n [list "0 0" "{t0+tp+th+1n} 0" "{t0+tp+th+1n+tr} {vdd}"]]
}

proc source_lines {pin points} {
    set lines [list "vsource_$pin source_$pin 0 pwl("]
    foreach point $points {
        lappend lines "+ $point"
    }
    lappend lines "+ )"
    return [join $lines \n]
}

proc write_stimulus {name folder} {
    set cycles [pattern $name]
    lassign [levels $cycles] pins level_list
    array set level $level_list

    set file [open [file join $folder $name.spice] w]
    puts $file "* Pin sources of the $name testbench, generated by tools/stimulus.tcl; do not edit"
    puts $file "* [llength $cycles] cycles, rising edges at t0 + k tp"
    puts $file ""
    puts $file ".param stop_time = {t0+[llength $cycles]*tp}"
    puts $file [clock_source [llength $cycles]]
    puts $file [reset_source]
    set source [expr {$name eq "read" ? "hold_source" : "window_source"}]
    foreach pin $pins {
        puts $file [$source $pin $level($pin)]
    }
    close $file

    # expected reads, for the testbench's own checks after the run
    if {[lsearch -index 0 $cycles read] < 0} {
        return
    }
    set file [open [file join $folder ${name}_expected.spice] w]
    puts $file "* Expected reads of the $name testbench, generated by tools/stimulus.tcl; do not edit"
    set read_cycles {}
    set read_words {}
    set read_data {}
    set write_cycles {}
    set access_cycles {}
    set access_words {}
    set k 0
    foreach cycle $cycles {
        lassign $cycle operation address data
        if {$operation eq "read"} {
            lappend read_cycles $k
            lappend read_words $address
            lappend read_data [expr {$data}]
        }
        if {$operation eq "write"} {
            lappend write_cycles $k
        }
        if {$operation in {read write}} {
            lappend access_cycles $k
            lappend access_words $address
        }
        incr k
    }
    puts $file ".control"
    puts $file "let cycle_count = [llength $cycles]"
    foreach vector {read_cycles read_words read_data write_cycles access_cycles access_words} {
        set values [set $vector]
        if {[llength $values] == 0} {
            set values 0
        }
        puts $file "compose $vector values $values"
    }
    puts $file ".endc"
    close $file
}

# Macro with its bench drivers and output loads, shared by every macro testbench
proc write_harness {folder} {
    set inputs [list clk rst_n ce we addr0 addr1 addr2 addr3]
    set outputs {}
    for {set bit 0} {$bit < 16} {incr bit} {
        lappend inputs din$bit
        lappend outputs dout$bit
    }
    set file [open [file join $folder harness.spice] w]
    puts $file "* Macro testbench harness, generated by tools/stimulus.tcl; do not edit"
    puts $file ""
    puts $file ".include spice/ebers_column.spice"
    puts $file ".include spice/ebers_macro.spice"
    puts $file ".include build/ebers_ctrl.spice"
    puts $file ""
    puts $file "* macro supply alone, bench drivers and loads on their own"
    puts $file "vmacro vdd 0 {vdd}"
    puts $file "vbench vbench 0 {vdd}"
    puts $file ""
    puts $file "xmacro [join $inputs] lv_mode"
    puts $file "+ [join $outputs] vdd 0 ebers_macro"
    puts $file ""
    puts $file "* inputs through 50 ohm and a kit buffer"
    puts $file "vsource_lv_mode source_lv_mode 0 {lv_mode*vdd}"
    foreach pin [concat $inputs lv_mode] {
        puts $file "rsource_$pin source_$pin drive_$pin 50"
        puts $file "xdrive_$pin drive_$pin 0 0 vbench vbench $pin sky130_fd_sc_hd__buf_2"
    }
    puts $file ""
    puts $file "* each output loads a flop input and 10 fF of wire"
    foreach pin $outputs {
        puts $file "xload_$pin 0 $pin 0 0 vbench vbench load_$pin sky130_fd_sc_hd__dfxtp_1"
        puts $file "cwire_$pin $pin 0 10f"
    }
    puts $file ""
    puts $file "* timing as voltages, read back by the checks"
    foreach name {vdd t0 tp th} {
        puts $file "vprobe_$name probe_$name 0 {$name}"
    }
    close $file
}

if {$argc == 2 && [lindex $argv 0] eq "harness"} {
    write_harness [lindex $argv 1]
    exit 0
}
if {$argc != 2} {
    puts stderr "usage: tclsh tools/stimulus.tcl PATTERN|harness OUTPUT_FOLDER"
    exit 2
}
write_stimulus [lindex $argv 0] [lindex $argv 1]
