# Bit-cell margins against a pull-down threshold offset, differential and common

set usage "usage: tclsh tools/offset_sweep.tcl ?-offsets MV,MV? ?-samples N? ?-build DIR? ?-csv DIR?"

set build_dir build/sweep/offset
set csv_dir doc/sweeps
set offsets {0 15 30 45 60 80}
set samples 200

set tool offset_sweep
source [file join [file dirname [info script]] sweep_common.tcl]
parse_options $argv {-offsets offsets -samples samples -build build_dir -csv csv_dir}
set offsets [split $offsets ,]
if {![string is integer -strict $samples] || $samples < 2} {
    puts stderr "offset_sweep: -samples needs at least 2\n$usage"
    exit 2
}
foreach offset $offsets {
    if {![string is integer -strict $offset] || $offset < 0} {
        puts stderr "offset_sweep: offsets are whole millivolts from 0 up\n$usage"
        exit 2
    }
}

# Margin points, the worst corner and temperature of each margin at 1.45 V
set margin_vdd 1.45
set jobs 2
set read_point {sf 85}
set write_point {fs 85}
set product_cell spice/ebers_bitcell.spice

# Offset families, as the pull-downs that get the offset
set families {differential {xpd_left} common {xpd_left xpd_right}}

# Offset copy of the cell
# A source of dV in series with the gate lowers the pull-down's
# gate-source voltage by dV, which is the same as raising its threshold
# by dV. The copy is a test fixture in the build folder, never the
# product cell.
proc offset_cell {devices offset_mv} {
    set text [read_text $::product_cell]
    set volts [format %.4f [expr {$offset_mv / 1000.0}]]
    set lines {}
    set found {}
    foreach line [split $text "\n"] {
        set fields [regexp -all -inline {\S+} $line]
        set name [lindex $fields 0]
        if {$name in $devices} {
            if {$name in $found} {
                fail "$::product_cell: $name appears twice"
            }
            lappend found $name
            set gate [lindex $fields 2]
            set shifted ${gate}_$name
            lappend lines "* test fixture: $offset_mv mV threshold offset on $name"
            lappend lines "voffset_$name $gate $shifted dc $volts"
            lset fields 2 $shifted
            set line [join $fields " "]
        }
        lappend lines $line
    }
    foreach device $devices {
        if {$device ni $found} {
            fail "$::product_cell: no device $device"
        }
    }
    return "* EBERS bit cell with a deliberate pull-down threshold offset, a test fixture\n[join $lines \n]"
}

# Runs
# Both families share the run at 0 mV.
file mkdir $build_dir
set records [dict create]
foreach {family devices} $families {
    foreach offset $offsets {
        set point [expr {$offset == 0 ? "zero" : "${family}_$offset"}]
        if {![dict exists $records $point]} {
            set dir $build_dir/$point
            file mkdir $dir
            puts "$point: $offset mV on [join $devices {, }]"
            write_file $dir/ebers_bitcell.spice [offset_cell $devices $offset]
            write_config $dir
            lassign $read_point corner temp
            set read [sample_figures $dir butterfly $corner $temp post.log {rsnm_mv rsnm_q0_mv rsnm_q1_mv}]
            lassign $write_point corner temp
            set write [sample_figures $dir write_margin $corner $temp run.log {margin_mv}]
            lassign [dict get $read rsnm_mv] read_mean read_sigma
            lassign [dict get $write margin_mv] write_mean write_sigma
            if {$read_sigma <= 0 || $write_sigma <= 0} {
                fail "$dir: the $samples samples do not spread"
            }
            dict set records $point [dict create \
                read_mean $read_mean read_sigma $read_sigma \
                q0_mean [lindex [dict get $read rsnm_q0_mv] 0] \
                q1_mean [lindex [dict get $read rsnm_q1_mv] 0] \
                write_mean $write_mean write_sigma $write_sigma]
            puts [format "  read %.1f mV, sigma %.2f mV, %.2f sigma, lobes %.1f and %.1f mV" \
                $read_mean $read_sigma [expr {$read_mean / $read_sigma}] \
                [dict get $records $point q0_mean] [dict get $records $point q1_mean]]
            puts [format "  write %.1f mV, sigma %.2f mV, %.2f sigma" \
                $write_mean $write_sigma [expr {$write_mean / $write_sigma}]]
        }
        lappend rows [list $family $offset $point]
    }
}

# Offset table
set command "make offset-sweep"
if {[llength $argv] > 0} {
    set command "tclsh tools/offset_sweep.tcl [join $argv]"
}
file mkdir $csv_dir
set lines [list "# made by $command" [join {
    family offset_mv
    read_corner read_temp_c read_mean_mv read_sigma_mv read_sigmas rsnm_q0_mean_mv rsnm_q1_mean_mv
    write_corner write_temp_c write_mean_mv write_sigma_mv write_sigmas
} ,]]
foreach row $rows {
    lassign $row family offset point
    set record [dict get $records $point]
    dict with record {
        lappend lines [join [list $family $offset \
            {*}$read_point [format %.1f $read_mean] [format %.2f $read_sigma] \
            [format %.2f [expr {$read_mean / $read_sigma}]] \
            [format %.1f $q0_mean] [format %.1f $q1_mean] \
            {*}$write_point [format %.1f $write_mean] [format %.2f $write_sigma] \
            [format %.2f [expr {$write_mean / $write_sigma}]]] ,]
    }
}
write_file $csv_dir/offset.csv "[join $lines \n]\n"
puts [join $lines \n]
