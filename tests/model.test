# Real-number model and the model bench's log reader, model/ebers_model.sv and tools/model_blocks.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set test_dir [file dirname [file normalize [info script]]]
set root [file dirname $test_dir]
source [file join $root tools model_blocks.tcl]

# Model read testbench, compiled once
set model_image [file join [temporaryDirectory] model_read.vvp]
exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -o $model_image \
    [file join $root model ebers_model_read.sv] [file join $root model ebers_model.sv] \
    [file join $root rtl ebers_ctrl.sv] {*}[model_blocks::kit_verilog]

# Stage values in powers of two, so their sum is exact
set stages {
    clock_ns 1.0 insertion_ns 0.25 address_ns 0.125 address_fall_ns 0.125 decoder_ns 0.5
    replica_ns 0.25 sense_enable_ns 0.125 output_ns 0.0625 cell_current_ua 100
    bitline_ff 25 isolation_split_mv 500 sense_split_mv 120 lv_mode 0
}

# Figures of a model read, with some stage values replaced or left out
proc model_read {changes {left_out {}}} {
    set values [dict merge $::stages $changes]
    set arguments {}
    dict for {name value} $values {
        if {$name ni $left_out} {
            lappend arguments "+$name=$value"
        }
    }
    if {[catch {exec vvp -n $::model_image {*}$arguments 2>@1} output]} {
        return [list failed $output]
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

test model-1.1 {access is the sum of the five stages} -body {
    dict get [model_read {}] access_ns
} -result 1.9375

test model-1.2 {a slower replica moves the access by its own change} -body {
    dict get [model_read {replica_ns 0.5}] access_ns
} -result 2.1875

test model-1.3 {the stages are read in both modes} -body {
    dict get [model_read {lv_mode 1}] access_ns
} -result 1.9375

test model-1.4 {every word read right with a full split} -body {
    dict get [model_read {}] read_errors
} -result 0

test model-1.5 {the split is clipped at the isolation limit} -body {
    dict get [model_read {}] split_mv
} -result 500.0

# 10 uA into 25 fF for 0.375 ns of open row before sae gives 150 mV, and 5 uA gives 75 mV.
test model-2.1 {a weak cell still reads right above the sense limit} -body {
    set figures [model_read {cell_current_ua 10}]
    list [dict get $figures split_mv] [dict get $figures read_errors]
} -result {150.0 0}

test model-2.2 {a weaker cell reads wrong, not only late} -body {
    set figures [model_read {cell_current_ua 5}]
    list [dict get $figures split_mv] [dict get $figures read_errors]
} -result {75.0 4}

test model-2.3 {a replica that fires early reads wrong} -body {
    dict get [model_read {cell_current_ua 10 replica_ns 0.0625}] read_errors
} -result 4

test model-3.1 {a missing stage value stops the model} -body {
    lindex [model_read {} {output_ns}] 0
} -result failed

test model-3.2 {a stage value of zero stops the model} -body {
    lindex [model_read {decoder_ns 0}] 0
} -result failed

test model-3.3 {an insertion delay beyond the clock stage stops the model} -body {
    lindex [model_read {insertion_ns 1.5}] 0
} -result failed

# Log reader
proc write_log {name text} {
    set path [file join [temporaryDirectory] $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    lappend ::written $path
    return $path
}
set written {}

test blocks-1.1 {figures are read as printed} -body {
    set log [write_log good.log "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nNote: True gmin stepping completed\nerrors = 0\nclock_ns = 1.25\nlabel = text\n"]
    model_blocks::figures $log deck
} -result {errors 0 clock_ns 1.25}

test blocks-1.2 {an ngspice error voids the run} -body {
    set log [write_log error.log "clock_ns = 1.25\nError: measure  output_time  when(WHEN) : out of interval\n"]
    catch {model_blocks::figures $log deck} message
    string match "*ngspice reported 'Error: measure*" $message
} -result 1

test blocks-1.3 {a failed measure voids the run} -body {
    set log [write_log measure.log " meas tran level_after find v(dout0) at=1e-08 failed!\nclock_ns = 1.25\n"]
    catch {model_blocks::figures $log deck}
} -result 1

test blocks-1.4 {an aborted analysis voids the run} -body {
    set log [write_log aborted.log "doAnalyses: TRAN:  Timestep too small\ntran simulation(s) aborted\n"]
    catch {model_blocks::figures $log deck}
} -result 1

test blocks-2.1 {a missing figure stops the bench} -body {
    catch {model_blocks::take {clock_ns 1.25} {clock_ns replica_ns} replica} message
    set message
} -result {the replica block run printed no replica_ns}

test blocks-2.2 {a figure that is not a number stops the bench} -body {
    set log [write_log nan.log "replica_ns = nan\n"]
    set figures [model_blocks::figures $log deck]
    catch {model_blocks::take $figures {replica_ns} replica}
} -result 1

test blocks-3.1 {included subcircuits that the netlist supplies are left out} -body {
    set included [write_log included.spice ".subckt ebers_column a b\nr1 a b 1\n.ends\n.subckt ebers_macro a b\nxcolumn a b ebers_column\n.ends\n"]
    set deck [write_log deck.sp "title\n.include $included\nvsource a 0 1\n"]
    lrange [model_blocks::expand $deck {ebers_column}] 1 end
} -result {{.subckt ebers_macro a b} {xcolumn a b ebers_column} .ends {vsource a 0 1}}

test blocks-3.2 {an include that cannot be read stops the bench} -body {
    set deck [write_log missing.sp "title\n.include [file join [temporaryDirectory] nowhere.spice]\n"]
    catch {model_blocks::expand $deck {}}
} -result 1

file delete {*}$written $model_image
cleanupTests
