# Block runs of the macro model, the model in Icarus, and the transistor read, for the
# command benches that sign-off runs. Every failure raises an error, so the bench exits non-zero.

namespace eval model_blocks {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Least split at the latch inputs that the model's sense amplifier resolves: six times
    # the specification's 20 mV limit on the offset sigma.
    variable sense_split_mv 120

    # Stage values that the model takes, each positive
    variable stage_names {clock_ns insertion_ns address_ns address_fall_ns decoder_ns replica_ns
                          sense_enable_ns output_ns cell_current_ua bitline_ff isolation_split_mv}

    # Decks in the order they run, and the figures each must print
    variable decks {
        bitline {bitline_ff cell_current_ua cell_node_mv}
        clock   {clock_ns insertion_ns}
        decoder {address_ns address_fall_ns decoder_ns wordline_ns}
        replica {replica_ns}
        column  {sense_enable_ns output_ns isolation_split_mv wordline_to_done_ns outputs_switched}
    }
}

proc model_blocks::require {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set: the bench runs under signoff"
    }
    return $::env($name)
}

# A bench that sets its own supply and mode asks for neither
proc model_blocks::environment {{with_mode 1}} {
    set run [dict create]
    dict set run folder  [require SIGNOFF_DIR]
    dict set run header  [require SIGNOFF_HEADER]
    dict set run netlist [require SIGNOFF_NETLIST]
    if {$with_mode} {
        dict set run vdd     [require SIGNOFF_VDD]
        dict set run lv_mode [expr {[require SIGNOFF_LV_MODE] > 0.5 ? 1 : 0}]
    }
    foreach file {header netlist} {
        if {![file readable [dict get $run $file]]} {
            error "cannot read [dict get $run $file]"
        }
    }
    return $run
}

# The same corner at another supply and mode, in a folder of its own
proc model_blocks::at_supply {run folder vdd lv_mode} {
    file mkdir $folder
    set file [open [dict get $run header]]
    set header [read $file]
    close $file
    if {![regsub -line {^\.param vdd=\S+$} $header ".param vdd=$vdd" header]} {
        error "the header [dict get $run header] sets no vdd"
    }
    set path [file join $folder header.spice]
    set file [open $path w]
    puts -nonewline $file $header
    close $file
    return [dict merge $run [dict create folder $folder header $path vdd $vdd lv_mode $lv_mode]]
}

# Names of the subcircuits that the sign-off netlist supplies
proc model_blocks::netlist_cells {netlist} {
    set names {}
    set file [open $netlist]
    while {[gets $file line] >= 0} {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            lappend names [string tolower $name]
        }
    }
    close $file
    return $names
}

# A deck's text with its includes read in, paths from the project's root, and every
# subcircuit that the sign-off netlist supplies left out
proc model_blocks::expand {path supplied} {
    variable root
    set lines {}
    set skipping 0
    set file [open $path]
    while {[gets $file line] >= 0} {
        if {$skipping} {
            if {[regexp -nocase {^\s*\.ends} $line]} {
                set skipping 0
            }
            continue
        }
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]
                && [string tolower $name] in $supplied} {
            set skipping 1
            continue
        }
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> included]} {
            if {[file pathtype $included] ne "absolute"} {
                set included [file join $root $included]
            }
            if {![file readable $included]} {
                error "$path includes $included, which cannot be read"
            }
            lappend lines {*}[expand $included $supplied]
            continue
        }
        lappend lines $line
    }
    close $file
    return $lines
}

# Writes the deck NAME into the run folder with the corner's header and the netlist, runs
# ngspice on it, and returns the figures it printed.
proc model_blocks::simulate {run name source} {
    set folder [dict get $run folder]
    set supplied [netlist_cells [dict get $run netlist]]

    set body [expand $source $supplied]
    # the deck's own title line and any mode it sets are replaced
    set body [lrange $body 1 end]
    set kept {}
    foreach line $body {
        if {[regexp -nocase {^\s*\.param\s+lv_mode\s*=} $line]} {
            continue
        }
        lappend kept $line
    }

    set deck [file join $folder $name.sp]
    set file [open $deck w]
    puts $file "EBERS model bench: $name at [dict get $run vdd] V, lv_mode [dict get $run lv_mode]"
    puts $file ".include [dict get $run header]"
    puts $file ".param lv_mode=[dict get $run lv_mode]"
    puts $file ".include [dict get $run netlist]"
    puts $file [join $kept \n]
    close $file

    # one thread, the kit's behaviour switches as sign-off sets them
    set init [file join $folder init]
    file mkdir $init
    set file [open [file join $init .spiceinit] w]
    puts $file "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $file

    set log [file join $folder $name.log]
    set status [catch {
        exec env SPICE_USERINIT_DIR=$init ngspice -b $deck -o $log 2>@1
    } message]
    if {$status} {
        error "ngspice failed on $deck: [string range $message 0 400]"
    }
    return [figures $log $deck]
}

# Figures printed as "name = number"; an error or a failed measure voids the run
proc model_blocks::figures {log deck} {
    set file [open $log]
    set text [read $file]
    close $file
    # gmin stepping may fail before true gmin stepping converges, which is not an error
    foreach pattern {{(?n)^[ \t]*Error\y.*$} {(?n)^.*\ymeas\y.*\yfailed\y.*$} {(?n)^.*\yaborted\y.*$}
                     {(?n)^[ \t]*Fatal\y.*$}} {
        if {[regexp $pattern $text match]} {
            error "$deck: ngspice reported '$match', see $log"
        }
    }
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]
                && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc model_blocks::take {figures names deck} {
    set taken [dict create]
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "the $deck block run printed no $name"
        }
        set value [dict get $figures $name]
        if {$value eq "nan" || $value eq "inf"} {
            error "the $deck block run printed $name = $value"
        }
        dict set taken $name $value
    }
    return $taken
}

# Every block run, in order
proc model_blocks::run_all {run} {
    variable root
    variable decks
    variable stage_names
    set stages [dict create]
    foreach {deck names} $decks {
        set source [file join $root model blocks $deck.sp]
        set figures [simulate $run $deck $source]
        set stages [dict merge $stages [take $figures $names $deck]]
    }
    if {[dict get $stages outputs_switched] != 16} {
        error "only [dict get $stages outputs_switched] of 16 outputs switched in the column block run"
    }
    foreach name $stage_names {
        if {[dict get $stages $name] <= 0} {
            error "block run figure $name = [dict get $stages $name] is not positive"
        }
    }
    return $stages
}

proc model_blocks::kit_verilog {} {
    set folder [file join [require PDK_ROOT] sky130A libs.ref sky130_fd_sc_hd verilog]
    return [list [file join $folder primitives.v] [file join $folder sky130_fd_sc_hd.v]]
}

# Plusargs that hand the block runs' figures to the model
proc model_blocks::plusargs {run stages} {
    variable sense_split_mv
    variable stage_names
    set arguments {}
    foreach name $stage_names {
        lappend arguments "+$name=[dict get $stages $name]"
    }
    lappend arguments "+sense_split_mv=$sense_split_mv" "+lv_mode=[dict get $run lv_mode]"
    return $arguments
}

proc model_blocks::run_model {run stages} {
    variable root
    set folder [dict get $run folder]
    set image [file join $folder model_read.vvp]
    set sources [list [file join $root model ebers_model_read.sv] [file join $root model ebers_model.sv] \
                     [file join $root rtl ebers_ctrl.sv] {*}[kit_verilog]]
    if {[catch {exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -o $image {*}$sources 2>@1} message]} {
        error "iverilog failed: $message"
    }
    if {[catch {exec vvp -n $image {*}[plusargs $run $stages] 2>@1} output]} {
        error "the model's read failed: $output"
    }
    set log [file join $folder model_read.log]
    set file [open $log w]
    puts $file $output
    close $file

    set result [take [figures $log $image] {access_ns read_errors split_mv} "model read"]
    if {[dict get $result read_errors] != 0} {
        error "the model read [dict get $result read_errors] words wrong, see model_read.log"
    }
    return $result
}

proc model_blocks::run_read {run} {
    variable root
    set figures [simulate $run read [file join $root benches read.sp]]
    set result [take $figures {access_ns errors bits_switched} "transistor read"]
    if {[dict get $result errors] != 0 || [dict get $result bits_switched] != 16} {
        error "the transistor read failed: errors [dict get $result errors],\
               bits switched [dict get $result bits_switched]"
    }
    return $result
}
