#!/usr/bin/env tclsh
# Model bench: block runs, the real-number model on their figures, and the transistor read.
# Usage: tclsh tools/model_bench.tcl
# Reads SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD and SIGNOFF_LV_MODE. A sweep
# sets SIGNOFF_TRANSISTOR to 0 (signoff sim --at transistor=0) to leave out the transistor read.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools model_blocks.tcl]

set blocks_only [expr {[info exists env(SIGNOFF_TRANSISTOR)] && $env(SIGNOFF_TRANSISTOR) == 0}]

set run [model_blocks::environment]

# Block runs
set stages [model_blocks::run_all $run]
foreach name [dict keys $stages] {
    puts "$name = [dict get $stages $name]"
}

# Model
set model [model_blocks::run_model $run $stages]
puts "model_split_mv = [dict get $model split_mv]"
puts "model_access_ns = [dict get $model access_ns]"
if {$blocks_only} {
    exit 0
}

# Transistor read at the same corner, supply and mode
set transistor [model_blocks::run_read $run]
set measured [dict get $transistor access_ns]
puts "transistor_access_ns = $measured"
set error [expr {abs([dict get $model access_ns] - $measured) / $measured * 100.0}]
puts "access_error_pct = [format %.3f $error]"
