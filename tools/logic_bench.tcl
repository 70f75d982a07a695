#!/usr/bin/env tclsh
# Controller bench: block runs at the low end of each mode's supply, then the Icarus benches
# around the model on their figures.
# Reads SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools model_blocks.tcl]

set run [model_blocks::environment 0]
set folder [dict get $run folder]

# Stage values, one set a mode
foreach {mode vdd} {run 1.62 low_voltage 1.45} {
    set mode_run [model_blocks::at_supply $run [file join $folder $mode] $vdd \
                      [expr {$mode eq "low_voltage"}]]
    set arguments [model_blocks::plusargs $mode_run [model_blocks::run_all $mode_run]]
    set plusargs($mode) [file join $folder $mode.plusargs]
    set file [open $plusargs($mode) w]
    puts $file [join $arguments \n]
    close $file
    puts "$mode: [join $arguments]"
}

# Benches; their figures pass through
if {[catch {exec bash [file join $root logic run_logic.sh] $plusargs(run) $plusargs(low_voltage) 2>@1} output]} {
    puts $output
    error "the controller benches failed"
}
puts $output
