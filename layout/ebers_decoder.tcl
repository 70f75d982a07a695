# EBERS row decoder layout for SKY130, drawn in Magic batch mode beside the drawn column

# Device sizes, um, after the schematic devices. A width list is one device a column,
# in parallel, since no PMOS wider than 0.865 um fits a row.
set size(gate_nl) 0.15
set size(gate_pl) 0.18
set size(address_wn) {0.84}
set size(address_wp) {0.84 0.84}
set size(predecode_wn) 0.84
set size(predecode_wp) 0.84
set size(line_wn) {1.26}
set size(line_wp) {0.84 0.84 0.84}
set size(enable_wn) 0.42
set size(enable_wp) 0.84
set size(enable_nand_wn) 0.84
set size(enable_nand_wp) 0.84
set size(enable4_wn) {0.84}
set size(enable4_wp) {0.84 0.84}
set size(enable5_wn) {1.26}
set size(enable5_wp) {0.84 0.84 0.84}
set size(enable6_wn) {1.0 1.0 1.0}
set size(enable6_wp) {0.86 0.86 0.86 0.86 0.86 0.86 0.84}
set size(row_nand_wn) 1.26
set size(row_nand_wp) 0.84
set size(driver_wn) {1.2}
set size(driver_wp) {0.8 0.8 0.8}
set size(dummy_driver_wn) {1.0}
set size(dummy_driver_wp) {0.665 0.665 0.67}
set size(load_w) 0.46
set size(load_l) 0.15

# Heights inside a row, from its vss rail towards its vdd rail. Facing rows mirror
# about each rail, so the diffusion keeps 0.32 um off the vss rail (nsdm spacing
# across it) and the PMOS top keeps 0.33 um off the vdd rail (psdm and poly).
set row(n_bottom) 0.32
set row(pad) 1.90
set row(p_bottom) 2.24
set row(n_wire) 0.53
set row(p_wire) 2.55
set row(well) 1.92

# Device columns; every bus runs in met3 over its own column. At 1.4 um separate
# devices keep nsdm and psdm spacing.
set pitch 1.4
set columns {
    wl_en q0 q0_p a0_n a0_t q1 q1_p a1_n a1_t low_inv low_inv2 low_inv3
    q2 q2_p a2_n a2_t q3 q3_p a3_n a3_t high_inv high_inv2 high_inv3
    low0 low1 low2 low3 high0 high1 high2 high3 enable
    driver driver2 driver3 tap
}

set root [file dirname [file dirname [file normalize [info script]]]]
set out_dir [file join $root build layout]
source [file join $root layout ebers_draw.tcl]

# Pitches and wordline heights, from the drawn column
proc read_column {} {
    global out_dir column
    set units_before [units]
    box values 0 0 0 0
    gds readonly true
    gds read [file join $out_dir ebers_column.gds]
    units microns

    load ebers_bitcell
    lassign [property FIXED_BBOX] x1 y1 x2 y2
    set column(pitch) [expr {$x2 - $x1}]
    set column(row) [expr {$y2 - $y1}]

    load ebers_column
    select top cell
    for {set row 0} {$row < 16} {incr row} {
        findlabel wl$row
        lassign [box values] x1 y1 x2 y2
        set column(wl$row) [expr {($y1 + $y2) / 2.0}]
    }
    set column(rows) 16
    units {*}$units_before
}

proc x_of {name} {
    global columns pitch
    regsub {^addr_} $name {} name
    set index [lsearch -exact $columns $name]
    if {$index < 0} {
        error "no column $name"
    }
    expr {-2.2 - ([llength $columns] - 1 - $index) * $pitch}
}

# Row frame: BASE is the vss rail, SIGN points towards the vdd rail
proc set_row {base sign} {
    global frame
    set frame(base) $base
    set frame(sign) $sign
}

proc Y {local} {
    global frame
    expr {$frame(base) + $frame(sign) * $local}
}

proc lrect {layer x1 y1 x2 y2} {
    set a [Y $y1]
    set b [Y $y2]
    rect $layer $x1 [expr {min($a, $b)}] $x2 [expr {max($a, $b)}]
}

proc via_m3 {x y} {
    square via1 $x $y 0.26
    square via2 $x $y 0.28
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
}

proc m2_m3 {x y} {
    square via2 $x $y 0.28
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
}

proc bus_tap {name y} {
    global bus
    lappend bus($name) $y
}

# Devices, each centred on its column with li1 on both contact columns
set device_count 0
proc used {x} {
    global frame used_at rail_type
    foreach {local type} [list 0 p $frame(height) n] {
        set key [format %.3f [Y $local]]
        lappend used_at($key) $x
        set rail_type($key) $type
    }
}

proc nmos {x w} {
    global row size device_count
    incr device_count
    used $x
    device nfet_01v8 xn$device_count $x [Y [expr {$row(n_bottom) + $w / 2}]] \
        w $w l $size(gate_nl) nf 1 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0
}

proc pmos {x w} {
    global row size device_count
    incr device_count
    used $x
    device pfet_01v8 xp$device_count $x [Y [expr {$row(p_bottom) + $w / 2}]] \
        w $w l $size(gate_pl) nf 1 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0
}

# Gate poly across the gap from the NMOS to the PMOS, through the pad height
proc gate_poly {x wn wp} {
    global row
    global size
    # Each half keeps its own gate length, so no step forms inside a device's poly.
    if {$wn > 0} {
        set half [expr {$size(gate_nl) / 2}]
        lrect poly [expr {$x - $half}] [expr {$row(n_bottom) + $wn - 0.05}] [expr {$x + $half}] $row(pad)
    }
    if {$wp > 0} {
        set half [expr {$size(gate_pl) / 2}]
        lrect poly [expr {$x - $half}] $row(pad) [expr {$x + $half}] [expr {$row(p_bottom) + 0.05}]
    }
    lrect poly [expr {$x - 0.135}] [expr {$row(pad) - 0.165}] [expr {$x + 0.135}] [expr {$row(pad) + 0.165}]
}

proc pad_contact {x} {
    global row
    square pc $x [Y $row(pad)] 0.17
    lrect li [expr {$x - 0.165}] [expr {$row(pad) - 0.085}] [expr {$x + 0.165}] [expr {$row(pad) + 0.085}]
}

# Contact columns to the rails
proc n_to_rail {x} {
    global row
    lrect li [expr {$x - 0.085}] -0.085 [expr {$x + 0.085}] [expr {$row(n_bottom) + 0.01}]
    square mcon $x [Y 0] 0.17
}

proc p_to_rail {x w} {
    global row frame
    set top [expr {$row(p_bottom) + $w - 0.01}]
    lrect li [expr {$x - 0.085}] $top [expr {$x + 0.085}] [expr {$frame(height) + 0.085}]
    square mcon $x [Y $frame(height)] 0.17
}

proc n_wire_tap {x} {
    global row
    li_m1 $x [Y $row(n_wire)]
}

proc p_wire_tap {x} {
    global row
    li_m1 $x [Y $row(p_wire)]
}

# Gate input at the pad of column X: from a bus over the column, from the output
# of the gate before, or tied to vdd through the PMOS source column
proc gate_input {x input} {
    global row bus_x
    lassign $input kind value name
    switch $kind {
        bus {
            if {abs([x_of $value] - $x) > 1e-6} {
                error "input $value is not over column $x"
            }
            li_m1 $x [Y $row(pad)]
            via_m3 $x [Y $row(pad)]
            bus_tap $value [Y $row(pad)]
        }
        wire {
            li_m1 $x [Y $row(pad)]
            hwire m1 [Y $row(pad)] $value $x
            if {$name ne ""} {
                via_m3 $x [Y $row(pad)]
                bus_tap $name [Y $row(pad)]
            }
        }
        vdd {
            lrect li [expr {$x - 0.32}] [expr {$row(pad) - 0.085}] [expr {$x + 0.165}] [expr {$row(pad) + 0.085}]
            lrect li [expr {$x - 0.32}] $row(pad) [expr {$x - 0.15}] [expr {$row(p_bottom) + 0.02}]
        }
    }
}

# Output join, half a pitch right of the gate's last column, from the NMOS wire
# height to the PMOS wire height
proc output_join {x} {
    global row
    lrect m1 [expr {$x - 0.13}] [expr {$row(n_wire) - 0.13}] [expr {$x + 0.13}] [expr {$row(p_wire) + 0.13}]
}

# Inverter over consecutive columns from X, one NMOS and one PMOS a column
proc inverter {x wn_list wp_list input} {
    global pitch row
    set count [expr {max([llength $wn_list], [llength $wp_list])}]
    set last [expr {$x + ($count - 1) * $pitch}]
    set join [expr {$last + $pitch / 2}]
    set n_first ""
    set p_first ""
    for {set index 0} {$index < $count} {incr index} {
        set cx [expr {$x + $index * $pitch}]
        set wn [expr {$index < [llength $wn_list] ? [lindex $wn_list $index] : 0}]
        set wp [expr {$index < [llength $wp_list] ? [lindex $wp_list $index] : 0}]
        # Alternate source and drain so neighbouring fingers share their output side
        set out_side [expr {$index % 2 ? -1 : 1}]
        if {$wn > 0} {
            nmos $cx $wn
            n_to_rail [expr {$cx - $out_side * 0.22}]
            n_wire_tap [expr {$cx + $out_side * 0.22}]
            if {$n_first eq ""} {
                set n_first [expr {$cx + $out_side * 0.22}]
            }
        }
        if {$wp > 0} {
            pmos $cx $wp
            p_to_rail [expr {$cx - $out_side * 0.235}] $wp
            p_wire_tap [expr {$cx + $out_side * 0.235}]
            if {$p_first eq ""} {
                set p_first [expr {$cx + $out_side * 0.235}]
            }
        }
        gate_poly $cx $wn $wp
    }
    lrect poly [expr {$x - 0.135}] [expr {$row(pad) - 0.165}] [expr {$last + 0.135}] [expr {$row(pad) + 0.165}]
    pad_contact $x
    gate_input $x $input
    hwire m1 [Y $row(n_wire)] $n_first [expr {$join + 0.13}]
    hwire m1 [Y $row(p_wire)] $p_first [expr {$join + 0.13}]
    output_join $join
    return $join
}

# NAND over the given columns, the vss end of the stack first
proc nand {xs wn wp inputs} {
    global pitch row
    set count [llength $xs]
    set last [lindex $xs end]
    set join [expr {$last + $pitch / 2}]
    for {set index 0} {$index < $count} {incr index} {
        set cx [lindex $xs $index]
        nmos $cx $wn
        pmos $cx $wp
        gate_poly $cx $wn $wp
        pad_contact $cx
        gate_input $cx [lindex $inputs $index]
        p_to_rail [expr {$cx - 0.235}] $wp
        p_wire_tap [expr {$cx + 0.235}]
        if {$index == 0} {
            n_to_rail [expr {$cx - 0.22}]
        }
        if {$index < $count - 1} {
            set next [lindex $xs [expr {$index + 1}]]
            lrect li [expr {$cx + 0.135}] [expr {$row(n_wire) - 0.085}] [expr {$next - 0.135}] [expr {$row(n_wire) + 0.085}]
        }
    }
    n_wire_tap [expr {$last + 0.22}]
    hwire m1 [Y $row(n_wire)] [expr {$last + 0.22}] [expr {$join + 0.13}]
    hwire m1 [Y $row(p_wire)] [expr {[lindex $xs 0] + 0.235}] [expr {$join + 0.13}]
    output_join $join
    return $join
}

# Output onto a bus: via at the join, met2 across at the NMOS or PMOS wire height
proc to_bus {join name level} {
    global row
    set y [Y [expr {$level eq "n" ? $row(n_wire) : $row(p_wire)}]]
    set x [x_of $name]
    m1_m2 $join $y
    hwire m2 $y $join $x 0.2
    m2_m3 $x $y
    bus_tap $name $y
}

# Rails, taps and n-well of a row between LEFT and RIGHT
proc row_frame {left right} {
    global frame row
    set height $frame(height)
    hwire m1 [Y 0] $left $right
    hwire m1 [Y $height] $left $right
    foreach x [list [expr {$left + 0.5}] [x_of tap]] {
        tap p $x [Y 0]
        tap n $x [Y $height]
    }
    lrect nwell $left $row(well) [expr {[x_of tap] + 0.45}] [expr {$height + 0.5}]
}

# Row slices: row NAND3 then the wordline driver, the wordline out on met1
proc draw_slice {index} {
    global column size frame row
    if {$index < $column(rows)} {
        set low low[expr {$index % 4}]
        set high high[expr {$index / 4}]
        set inputs [list [list bus $low] [list bus $high] {bus enable}]
        set xs [list [x_of $low] [x_of $high] [x_of enable]]
        set wn $size(driver_wn)
        set wp $size(driver_wp)
        set wl_y $column(wl$index)
    } else {
        set inputs {vdd vdd {bus enable}}
        set xs [list [x_of high2] [x_of high3] [x_of enable]]
        set wn $size(dummy_driver_wn)
        set wp $size(dummy_driver_wp)
        # rwl sits 90 nm higher than a wordline, so its gate contacts keep
        # clear of the substrate taps on the array's top rail
        set wl_y [Y [expr {$column(wl0) + 0.09}]]
    }
    set nand_out [nand $xs $size(row_nand_wn) $size(row_nand_wp) $inputs]
    inverter [x_of driver] $wn $wp [list wire $nand_out]
    hwire m1 $wl_y [expr {[x_of driver] + 0.05}] 0
    return $wl_y
}


# Pass-gate pair of one column on the dummy wordline, from the top vss rail up.
# The pair stacks up the row, one device with its gate contact on the wordline and
# the other with its gate contact above and met1 back down, since two side by side
# would break nsdm spacing at this pitch. The substrate tap sits where the array's
# own cell has it, so both coincide.
proc draw_load_cell {wl_y} {
    global column size
    set pitch $column(pitch)
    set gx [expr {$pitch / 2 + 0.175}]
    set a_y [expr {$wl_y + 0.35}]
    set b_y [expr {$a_y + 1.41}]
    device nfet_01v8 xpg_left $gx $a_y w $size(load_w) l $size(load_l) nf 1 \
        topc 0 botc 1 viasrc 0 viadrn 0 viagate 100
    device nfet_01v8 xpg_right $gx $b_y w $size(load_w) l $size(load_l) nf 1 \
        topc 1 botc 0 viasrc 0 viadrn 0 viagate 100

    # Both contact columns of both devices to the rail in li1
    set a_bottom [expr {$a_y - 0.095}]
    set b_top [expr {$b_y + 0.095}]
    foreach side {-1 1} {
        set sx [expr {$gx + $side * 0.22}]
        rect li [expr {$sx - 0.085}] $a_bottom [expr {$sx + 0.085}] $b_top
    }
    set bridge [expr {($a_y + 0.515 + $b_y - 0.515) / 2}]
    rect li [expr {$gx - 0.305}] [expr {$bridge - 0.085}] [expr {$gx + 0.305}] [expr {$bridge + 0.085}]
    set down [expr {$gx - 0.6}]
    rect li [expr {$down - 0.085}] [expr {$a_bottom + 0.005}] [expr {$gx - 0.135}] [expr {$a_bottom + 0.175}]
    rect li [expr {$down - 0.085}] -0.085 [expr {$down + 0.085}] [expr {$a_bottom + 0.175}]
    square mcon $down 0 0.17
    tap p [expr {$pitch / 2}] 0

    rect m1 [expr {$gx - 0.145}] $wl_y [expr {$gx + 0.145}] [expr {$b_y + 0.465}]
    hwire m1 0 0 $pitch
    hwire m1 $wl_y 0 $pitch
    port_label wl m1 0 [expr {$wl_y - 0.13}] $pitch [expr {$wl_y + 0.13}] 1
    port_label vss m1 0 -0.13 $pitch 0.13 2
}

proc build {} {
    global column frame row size pitch bus out_dir used_at rail_type columns

    read_column

    new_cell ebers_decoder_load
    draw_load_cell [expr {$column(wl0) + 0.09}]
    property FIXED_BBOX "0 0 [grid $column(pitch)] [grid $column(row)]"
    gds write [file join $out_dir ebers_decoder_load.gds]

    new_cell ebers_decoder
    set height $column(row)
    set frame(height) $height
    set right_strap_vss -1.45
    set right_strap_vdd -0.85
    set slice_left [expr {[x_of low0] - 1.6}]
    set pre_left [expr {[x_of wl_en] - 1.6}]
    set pre_right -0.55
    set top [expr {$column(rows) * $height}]
    set vss_rails {}
    set vdd_rails {}

    # Row slices, mirrored in pairs like the array, and the dummy row above them
    for {set index 0} {$index <= $column(rows)} {incr index} {
        if {$index % 2} {
            set_row [expr {($index + 1) * $height}] -1
        } else {
            set_row [expr {$index * $height}] 1
        }
        set rail_end [expr {$index < $column(rows) ? 0 : $pre_right}]
        row_frame $slice_left $rail_end
        lappend vss_rails [Y 0]
        lappend vdd_rails [Y $height]
        set wl_y [draw_slice $index]
        if {$index < $column(rows)} {
            rect m1 -0.4 [expr {$wl_y - 0.13}] 0 [expr {$wl_y + 0.13}]
            port_label wl$index m1 -0.4 [expr {$wl_y - 0.13}] 0 [expr {$wl_y + 0.13}] [expr {$index + 6}]
        } else {
            set rwl_y $wl_y
        }
    }

    # Dummy wordline: a pass-gate pair over every column, rwl along the full width
    set_row $top 1
    set width [expr {16 * $column(pitch)}]
    hwire m1 $top $slice_left $width
    hwire m1 $rwl_y [expr {[x_of driver] + 0.05}] $width
    for {set col 0} {$col < 16} {incr col} {
        box values [grid [expr {$col * $column(pitch)}]] [grid $top] [grid [expr {$col * $column(pitch)}]] [grid $top]
        getcell ebers_decoder_load child 0 0
        identify xload$col
    }
    rect m1 [expr {$width - 0.4}] [expr {$rwl_y - 0.13}] $width [expr {$rwl_y + 0.13}]
    port_label rwl m1 [expr {$width - 0.4}] [expr {$rwl_y - 0.13}] $width [expr {$rwl_y + 0.13}] 22

    # Predecode and enable rows under the slices, mirrored on down
    set pre_rows 6
    for {set index 1} {$index <= $pre_rows} {incr index} {
        if {$index % 2} {
            set_row [expr {-($index - 1) * $height}] -1
        } else {
            set_row [expr {-$index * $height}] 1
        }
        row_frame $pre_left $pre_right
        lappend vss_rails [Y 0]
        lappend vdd_rails [Y $height]
        switch $index {
            1 {
                # dummy predecode for wl_en, six gates
                set out [inverter [x_of wl_en] $size(enable_wn) $size(enable_wp) {bus wl_en}]
                set out [inverter [x_of q0] $size(enable_wn) $size(enable_wp) [list wire $out]]
                set out [nand [list [x_of q0_p] [x_of a0_n]] $size(enable_nand_wn) $size(enable_nand_wp) \
                    [list vdd [list wire $out]]]
                set out [inverter [x_of a0_t] $size(enable4_wn) $size(enable4_wp) [list wire $out]]
                set out [inverter [x_of q1_p] $size(enable5_wn) $size(enable5_wp) [list wire $out]]
                set out [inverter [x_of low_inv] $size(enable6_wn) $size(enable6_wp) [list wire $out]]
                to_bus $out enable n
            }
            2 - 3 - 4 - 5 {
                set line [expr {$index - 2}]
                set b0 [expr {$line % 2 ? "t" : "n"}]
                set b1 [expr {$line / 2 ? "t" : "n"}]
                set out [nand [list [x_of a0_$b0] [x_of a1_$b1]] $size(predecode_wn) $size(predecode_wp) \
                    [list [list bus a0_$b0] [list bus a1_$b1]]]
                set out [inverter [x_of low_inv] $size(line_wn) $size(line_wp) [list wire $out]]
                to_bus $out low$line n
                set out [nand [list [x_of a2_$b0] [x_of a3_$b1]] $size(predecode_wn) $size(predecode_wp) \
                    [list [list bus a2_$b0] [list bus a3_$b1]]]
                set out [inverter [x_of high_inv] $size(line_wn) $size(line_wp) [list wire $out]]
                to_bus $out high$line p
            }
            6 {
                # The well shared with the predecode row above gets a tap of its own in
                # this row's free PMOS band, since the rail is busy from both sides here.
                set x [x_of low_inv2]
                tap n $x [Y 2.6]
                lrect m1 [expr {$x - 0.13}] 2.45 [expr {$x + 0.13}] $height

                # address true and complement
                foreach bit {0 1 2 3} {
                    set out [inverter [x_of q$bit] $size(address_wn) $size(address_wp) [list bus addr_q$bit]]
                    set out [inverter [x_of a${bit}_n] $size(address_wn) $size(address_wp) \
                        [list wire $out a${bit}_n]]
                    to_bus $out a${bit}_t n
                }
            }
        }
    }
    set bottom [expr {-$pre_rows * $height - 0.13}]

    # Taps along every rail wherever neither row has a device in that column, as the
    # rows are too long for taps at their ends alone (latch-up, 15 um)
    foreach rail [array names used_at] {
        set type $rail_type($rail)
        set end_taps [list [x_of tap] [expr {$pre_left + 0.5}]]
        if {$rail >= 0} {
            lappend end_taps [expr {$slice_left + 0.5}]
        }
        foreach name $columns {
            set x [x_of $name]
            if {$x < $pre_left + 1 || ($rail > 0 && $x < $slice_left + 1)} {
                continue
            }
            set free 1
            foreach device [concat $used_at($rail) $end_taps] {
                if {abs($device - $x) < 1.0} {
                    set free 0
                    break
                }
            }
            if {$free} {
                tap $type $x $rail
            }
        }
    }

    # Buses in met3, the pins on the bottom edge
    foreach name [array names bus] {
        set x [x_of $name]
        set ys $bus($name)
        set low [tcl::mathfunc::min {*}$ys]
        set high [tcl::mathfunc::max {*}$ys]
        if {$name eq "wl_en" || [string match addr_q* $name]} {
            set low $bottom
        }
        vwire m3 $x [expr {$low - 0.17 * ($low != $bottom)}] [expr {$high + 0.17}] 0.34
    }
    set index 1
    foreach name {addr_q0 addr_q1 addr_q2 addr_q3 wl_en} {
        set x [x_of $name]
        port_label $name m3 [expr {$x - 0.17}] $bottom [expr {$x + 0.17}] [expr {$bottom + 0.6}] $index
        incr index
    }

    # Supply straps in met2 down the right edge, on every rail
    set low_rail [tcl::mathfunc::min {*}$vss_rails {*}$vdd_rails]
    set high_rail [tcl::mathfunc::max {*}$vss_rails {*}$vdd_rails]
    vwire m2 $right_strap_vss [expr {$low_rail - 0.23}] [expr {$high_rail + 0.23}] 0.3
    vwire m2 $right_strap_vdd [expr {$low_rail - 0.23}] [expr {$high_rail + 0.23}] 0.3
    foreach y [lsort -unique -real $vss_rails] {
        square via1 $right_strap_vss $y 0.26
    }
    foreach y [lsort -unique -real $vdd_rails] {
        square via1 $right_strap_vdd $y 0.26
    }
    port_label vdd m2 [expr {$right_strap_vdd - 0.15}] [expr {$low_rail - 0.13}] \
        [expr {$right_strap_vdd + 0.15}] [expr {$high_rail + 0.13}] 23
    port_label vss m2 [expr {$right_strap_vss - 0.15}] [expr {$low_rail - 0.13}] \
        [expr {$right_strap_vss + 0.15}] [expr {$high_rail + 0.13}] 24

    select top cell
    set units_before [units]
    units microns
    lassign [box values] x1 y1 x2 y2
    units {*}$units_before
    puts [format "ebers_decoder: %.3f x %.3f um, x %.3f to %.3f, y %.3f to %.3f" \
        [expr {$x2 - $x1}] [expr {$y2 - $y1}] $x1 $x2 $y1 $y2]
    gds write [file join $out_dir ebers_decoder.gds]
}

if {[catch build message]} {
    puts stderr "ebers_decoder.tcl: $message\n$::errorInfo"
    exit 1
}
quit -noprompt
