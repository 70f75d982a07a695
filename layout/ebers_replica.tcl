# EBERS replica bit line, low-voltage load line and detector, drawn in Magic batch mode

# Device sizes, um, after the schematic devices
set size(xpg_w) 0.46
set size(xpg_l) 0.15
set size(xpd_w) 0.84
set size(xpd_l) 0.15
set size(xpre_w) 1.0
set size(xpre_l) 0.15
set size(xlv_pass_w) 1.0
set size(xlv_pass_l) 0.15
set size(xlv_n_wn) 0.42
set size(xlv_n_wp) 0.84
set size(xdetect_wn) 0.42
set size(xdetect_wp) 1.26
set size(xdetect_buffer_wn) 0.84
set size(xdetect_buffer_wp) 1.68
set size(xdone_wn) 1.68
set size(xdone_wp) 3.36
set size(gate_nl) 0.15
set size(gate_pl) 0.18

# Pulling cells, counted down from the top row
set pulling 3

set root [file dirname [file dirname [file normalize [info script]]]]
set out_dir [file join $root build layout]
file mkdir $out_dir

source [file join [file dirname [file normalize [info script]]] ebers_draw.tcl]

# Array pitch and wordline heights from the drawn column
proc read_column {} {
    global root array
    gds read [file join $root build layout ebers_column.gds]
    load ebers_column
    # findlabel leaves the box alone when a label is missing.
    set rows 0
    while 1 {
        box values -7 -7 -7 -7
        set before [box values]
        findlabel wl$rows
        lassign [box values] x1 y1 x2 y2
        if {[box values] eq $before || $rows > 1000} {
            break
        }
        set wordline($rows) [expr {($y1 + $y2) / 400.0}]
        incr rows
    }
    if {$rows < 4 || $rows % 2} {
        error "ebers_column.gds: found $rows wordline labels"
    }
    set pitch [expr {($wordline(2) - $wordline(0)) / 2.0}]
    set offset $wordline(0)
    if {abs($wordline(1) - (2 * $pitch - $offset)) > 0.003} {
        error "ebers_column.gds: rows are not mirrored in pairs"
    }
    set array(rows) $rows
    set array(pitch) $pitch
    set array(top) [expr {$rows * $pitch}]
    # The dummy row sits on top, placed as an even row.
    set array(rwl_y) [expr {$rows * $pitch + $offset}]
    puts [format "ebers_column: %d rows at %.3f um, dummy wordline at %.3f um" \
        $rows $pitch $array(rwl_y)]
}

# Kit transistor with its gate contact on one side, placed by the centre of its
# diffusion. The generator centres the device with its contact, so a one-sided
# device sits off its diffusion by half the contact's reach.
proc fet {type name x y w l pad} {
    set shift [expr {$type eq "n" ? 0.155 : 0.18}]
    if {$pad eq "top"} {
        set origin [expr {$y + $shift}]
        set contacts {topc 1 botc 0}
    } else {
        set origin [expr {$y - $shift}]
        set contacts {topc 0 botc 1}
    }
    device ${type}fet_01v8 $name $x $origin w $w l $l nf 1 {*}$contacts
}

# Gate pad metal relative to the diffusion edge on its side, and the contact
# column offset from the gate
proc pad_near {type} {
    expr {$type eq "n" ? 0.16 : 0.205}
}
proc pad_far {type} {
    expr {$type eq "n" ? 0.39 : 0.435}
}
proc sd {l} {
    expr {$l / 2 + 0.145}
}

# A met1 stub at Y from X1 to X2, as tall as a via's met1
proc stub {y x1 x2} {
    hwire m1 $y $x1 $x2 0.26
}

proc ptap {x y} {
    tap p $x $y
    rect m1 [expr {$x - 0.17}] [expr {$y - 0.13}] [expr {$x + 0.17}] [expr {$y + 0.13}]
}

# via1 whose met1 stays inside a 0.26 um rail or stub
proc via_h {x y} {
    square via1 $x $y 0.26
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

proc ntap {x y} {
    tap n $x $y
    rect m1 [expr {$x - 0.17}] [expr {$y - 0.13}] [expr {$x + 0.17}] [expr {$y + 0.13}]
}

# Tracks
# Every vertical run is met2 on its own x, and every horizontal run inside a band
# is met1, so runs cross freely and only vias join them.
set x(vss) 0.30
set x(rbl) 1.56
set x(rwl) 2.45
set x(rbl_lv) 3.86
set x(vdd) 4.75
set x(lv_mode_n) 2.60
set x(chain) 2.10
set x(lv_mode) 0.75
set x(pre_n) 4.30
set width 5.0

# One replica cell in ROW, its pull-down gate at X0 and its pass gate one contact
# column to the right, so the pull-down drain and pass-gate source share a column
# of met1. The pass gate sits next to the vss rail with its gate contact towards
# it, the pull-down above it with its gate contact towards vdd. GATE is vss or rwl.
proc replica_cell {name x0 row gate} {
    global array size x
    set pitch $array(pitch)
    if {$row % 2} {
        set rail [expr {($row + 1) * $pitch}]
        set up -1
    } else {
        set rail [expr {$row * $pitch}]
        set up 1
    }
    set supply [expr {$rail + $up * $pitch}]
    set pd_x $x0
    set pg_x [expr {$x0 + 2 * [sd $size(xpd_l)]}]
    set pg_y [expr {$rail + $up * 1.0}]
    set pd_y [expr {$rail + $up * 2.32}]
    set near [expr {$up > 0 ? "bottom" : "top"}]
    set far [expr {$up > 0 ? "top" : "bottom"}]
    fet n ${name}_pg $pg_x $pg_y $size(xpg_w) $size(xpg_l) $near
    fet n ${name}_pd $pd_x $pd_y $size(xpd_w) $size(xpd_l) $far

    # pull-down gate to vdd, source to vss
    set pad [expr {$pd_y + $up * ($size(xpd_w) / 2 + [pad_near n])}]
    vwire m1 $pd_x $pad $supply 0.29
    vwire m1 [expr {$pd_x - [sd $size(xpd_l)]}] $pd_y $rail 0.23

    # cell node between the two
    vwire m1 [expr {$pd_x + [sd $size(xpd_l)]}] $pg_y $pd_y 0.23

    # pass gate to its bit line and its gate
    m1_m2 [expr {$pg_x + [sd $size(xpg_l)]}] $pg_y
    set pad_y [expr {$pg_y - $up * ($size(xpg_w) / 2 + ([pad_near n] + [pad_far n]) / 2)}]
    if {$gate eq "vss"} {
        vwire m1 $pg_x $pad_y $rail 0.29
    } else {
        stub $pad_y $pg_x $x(rwl)
        via_h $x(rwl) $pad_y
    }
    return $pad_y
}

proc draw_array {} {
    global array size x width pulling
    set rows $array(rows)
    set pitch $array(pitch)
    set bit_offset [expr {2 * [sd $size(xpd_l)] + [sd $size(xpg_l)]}]
    set line_x [expr {$x(rbl) - $bit_offset}]
    set load_x [expr {$x(rbl_lv) - $bit_offset}]

    # the pulling cells are the top rows, next to the dummy row that brings rwl
    set rwl_pads {}
    for {set row 0} {$row < $rows} {incr row} {
        set gate [expr {$row >= $rows - $pulling ? "rwl" : "vss"}]
        lappend rwl_pads [replica_cell xline$row $line_x $row $gate]
        replica_cell xload$row $load_x $row vss
    }

    # Rails, shared with column 15 by abutment, and supply straps
    for {set rail 0} {$rail <= $rows} {incr rail} {
        set y [expr {$rail * $pitch}]
        hwire m1 $y 0 $width
        if {$rail % 2} {
            via_h $x(vdd) $y
        } else {
            via_h $x(vss) $y
            # substrate tap between the two lines
            ptap [expr {($x(rbl) + $x(rbl_lv)) / 2 - 0.44}] $y
        }
    }

    # rwl from the dummy row's wordline down to the pulling cells
    set pads [lrange $rwl_pads end-[expr {$pulling - 1}] end]
    set low [tcl::mathfunc::min {*}$pads]
    hwire m1 $array(rwl_y) 0 [expr {$x(rwl) + 0.16}]
    via_h $x(rwl) $array(rwl_y)
    vwire m2 $x(rwl) $low $array(rwl_y) 0.2
}

# Lone transistor with its diffusion centred on (X0, Y); returns its gate pad height
proc single {name type x0 y w l pad} {
    fet $type $name $x0 $y $w $l $pad
    set sign [expr {$pad eq "top" ? 1 : -1}]
    set pad_y [expr {$y + $sign * ($w / 2 + ([pad_near $type] + [pad_far $type]) / 2)}]
    return $pad_y
}

# Inverter: nfet left, pfet right, diffusion tops level at TOP. Gate bar above,
# drain bar at the middle of the narrower device, sources out to the straps.
proc inverter {name top wn wp input output} {
    global size x
    set nx 1.60
    set px 3.00
    set nl $size(gate_nl)
    set pl $size(gate_pl)
    fet n ${name}_n $nx [expr {$top - $wn / 2}] $wn $nl top
    fet p ${name}_p $px [expr {$top - $wp / 2}] $wp $pl top
    set mid [expr {$top - min($wn, $wp) / 2}]
    set gate_y [expr {$top + 0.2975}]
    set left [expr {min($nx - 0.145, $input - 0.13)}]
    rect m1 $left [expr {$top + 0.16}] [expr {$px + 0.145}] [expr {$top + 0.435}]
    stub $mid [expr {$nx + [sd $nl]}] [expr {$px - [sd $pl]}]
    stub $mid $x(vss) [expr {$nx - [sd $nl]}]
    stub $mid [expr {$px + [sd $pl]}] $x(vdd)
    via_h $x(vss) $mid
    via_h $x(vdd) $mid
    ptap 0.70 $mid
    ntap 4.20 $mid
    via_h $input $gate_y
    via_h $output $mid
    dict create gate $gate_y mid $mid bottom [expr {$top - max($wn, $wp)}]
}

# Periphery at the foot, below the array's bottom vss rail, one band a device or
# inverter: transmission gate, precharge of each line, the lv_mode inverter and
# the detector
proc draw_foot {} {
    global size x width cell
    set l $size(xlv_pass_l)
    set centre [expr {($x(rbl) + $x(rbl_lv)) / 2}]
    set inner [expr {$centre - [sd $l]}]
    set outer [expr {$centre + [sd $l]}]

    # transmission gate, nfet on top
    set y1 -1.4
    set pad [single xlv_pass_n n $centre $y1 $size(xlv_pass_w) $l top]
    stub $y1 $x(rbl) $inner
    stub $y1 $outer $x(rbl_lv)
    via_h $x(rbl) $y1
    via_h $x(rbl_lv) $y1
    stub $pad $x(lv_mode) $centre
    via_h $x(lv_mode) $pad
    ptap 0.70 $y1
    stub $y1 $x(vss) 0.70
    via_h $x(vss) $y1
    set lv_mode_top $pad

    set y2 -3.4
    set pad [single xlv_pass_p p $centre $y2 $size(xlv_pass_w) $l top]
    stub $y2 $x(rbl) $inner
    stub $y2 $outer $x(rbl_lv)
    via_h $x(rbl) $y2
    via_h $x(rbl_lv) $y2
    stub $pad $x(lv_mode_n) $centre
    via_h $x(lv_mode_n) $pad
    set lv_mode_n_top $pad

    # precharge, rbl then rbl_lv
    set y3 -5.5
    set pad [single xpre p $centre $y3 $size(xpre_w) $size(xpre_l) top]
    stub $y3 $x(rbl) $inner
    stub $y3 $outer $x(vdd)
    via_h $x(rbl) $y3
    via_h $x(vdd) $y3
    ntap 4.20 $y3
    stub $pad $centre $x(pre_n)
    via_h $x(pre_n) $pad
    set pre_n_top $pad

    set y4 -7.6
    set lv_x 4.30
    set pad [single xpre_lv p $lv_x $y4 $size(xpre_w) $size(xpre_l) top]
    stub $y4 $x(rbl_lv) [expr {$lv_x - [sd $size(xpre_l)]}]
    stub $y4 [expr {$lv_x + [sd $size(xpre_l)]}] $x(vdd)
    via_h $x(rbl_lv) $y4
    via_h $x(vdd) $y4
    stub $pad $x(pre_n) $lv_x
    via_h $x(pre_n) $pad

    # one well over the three pfets, as far as the generator's own
    set well_bottom [expr {$y4 - $size(xpre_w) / 2 - 0.31}]
    rect nwell [expr {$centre - 0.365 - 0.18}] $well_bottom $width [expr {$y2 + $size(xlv_pass_w) / 2 + 0.5}]

    # lv_mode inverter, then the detector
    # Start each band 0.91 um below the diffusion above, the gap a 1.75 um pitch
    # left under 0.84 um devices, so that wide stages lengthen the foot instead
    # of overlapping the next band.
    set gap 0.91
    set top -9.0
    set band [inverter xlv_n $top $size(xlv_n_wn) $size(xlv_n_wp) $x(lv_mode) $x(lv_mode_n)]
    vwire m2 $x(lv_mode_n) [dict get $band mid] $lv_mode_n_top 0.2

    set top [expr {[dict get $band bottom] - $gap}]
    set band [inverter xdetect $top $size(xdetect_wn) $size(xdetect_wp) $x(rbl) $x(chain)]
    set rbl_bottom [dict get $band gate]
    set from [dict get $band mid]

    set top [expr {[dict get $band bottom] - $gap}]
    set band [inverter xdetect_buffer $top $size(xdetect_buffer_wn) $size(xdetect_buffer_wp) $x(chain) $x(chain)]
    vwire m2 $x(chain) $from [dict get $band gate] 0.2
    set from [dict get $band mid]

    set top [expr {[dict get $band bottom] - $gap}]
    set band [inverter xdone $top $size(xdone_wn) $size(xdone_wp) $x(chain) $x(chain)]
    vwire m2 $x(chain) $from [dict get $band gate] 0.2
    set rbl_done_top [dict get $band mid]
    set strap_bottom [expr {[dict get $band mid] - 0.16}]
    set bottom [expr {[dict get $band bottom] - 0.67}]
    rect nwell 2.31 [expr {[dict get $band bottom] - 0.35}] $width $well_bottom

    # long runs
    vwire m2 $x(rbl) $rbl_bottom $cell(rbl_top) 0.26
    vwire m2 $x(rbl_lv) $y4 $cell(rbl_top) 0.26
    vwire m2 $x(vss) $strap_bottom $cell(vss_top) 0.28
    vwire m2 $x(vdd) $strap_bottom $cell(vdd_top) 0.28
    vwire m2 $x(lv_mode) $bottom $lv_mode_top 0.2
    vwire m2 $x(pre_n) $bottom $pre_n_top 0.2
    vwire m2 $x(chain) $bottom $rbl_done_top 0.2

    set cell(bottom) $bottom
}

proc build {} {
    global array x width cell out_dir
    read_column

    new_cell ebers_replica
    set cell(rbl_top) [expr {$array(top) - 1.0}]
    set cell(vss_top) [expr {$array(top) + 0.16}]
    set cell(vdd_top) [expr {$array(top) - $array(pitch) + 0.16}]
    draw_array
    draw_foot

    # Ports
    set y $array(rwl_y)
    port_label rwl m1 0 [expr {$y - 0.13}] 0.4 [expr {$y + 0.13}] 1
    set bottom $cell(bottom)
    set index 2
    foreach name {pre_n lv_mode} track {pre_n lv_mode} {
        port_label $name m2 [expr {$x($track) - 0.1}] $bottom [expr {$x($track) + 0.1}] [expr {$bottom + 0.3}] $index
        incr index
    }
    port_label rbl_done m2 [expr {$x(chain) - 0.1}] $bottom [expr {$x(chain) + 0.1}] [expr {$bottom + 0.3}] $index
    port_label vdd m1 0 [expr {$array(pitch) - 0.13}] $width [expr {$array(pitch) + 0.13}] 5
    port_label vss m1 0 -0.13 $width 0.13 6

    property FIXED_BBOX "0 [grid $bottom] [grid $width] [grid [expr {$array(rwl_y) + 0.13}]]"
    gds write [file join $out_dir ebers_replica.gds]
    puts [format "ebers_replica: %.3f x %.3f um, from y = %.3f" $width \
        [expr {$array(rwl_y) + 0.13 - $bottom}] $bottom]
}

if {[catch build message]} {
    puts stderr "ebers_replica.tcl: $message"
    exit 1
}
quit -noprompt
