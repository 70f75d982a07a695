# EBERS column control drivers, drawn in Magic batch mode as a strip under the columns

set root [file dirname [file dirname [file normalize [info script]]]]
set out_dir [file join $root build layout]
file mkdir $out_dir

source [file join $root layout ebers_draw.tcl]

set columns 16

# Tallest finger of each row, um; wider devices are split into fingers.
# Fingers narrower than 1 um lose drive in the kit's narrow-width bins, which the
# sense enable path cannot spare.
set finger(n) 1.0
set finger(p) 1.0

# Gate lengths as in the gate schematics
set length(n) 0.15
set length(p) 0.18

# Sub-columns, left to right: name, gate net, side of its gate spine, then the NMOS and
# the PMOS as {name width net_of_even_strips net_of_odd_strips}, the width named by its
# schematic instance and parameter. A sub-column holds the two devices on one gate; a
# two-input gate takes two.
set subcolumns {
    {we1 we_en_in left {xwe1_n xwe1.wn vss we_en_n} {xwe1_p xwe1.wp vdd we_en_n}}
    {we2 we_en_n left {xwe2_n xwe2.wn vss we_en} {xwe2_p xwe2.wp vdd we_en}}
    {pre1_b we_en left {xpre1_nb xpre1.wn vss pre_on} {xpre1_pb xpre1.wp pre_stack pre_on}}
    {pre1_a pre_n_in left {xpre1_na xpre1.wn vss pre_on} {xpre1_pa xpre1.wp vdd pre_stack}}
    {pre2 pre_on left {xpre2_n xpre2.wn vss pre_n} {xpre2_p xpre2.wp vdd pre_n}}
    {iso1 sa_iso_in left {xiso1_n xiso1.wn vss sa_iso_n} {xiso1_p xiso1.wp vdd sa_iso_n}}
    {iso2 sa_iso_n left {xiso2_n xiso2.wn vss sa_iso} {xiso2_p xiso2.wp vdd sa_iso}}
    {sae_drive sae_n right {xsae_drive_n xsae_drive.wn vss sae} {xsae_drive_p xsae_drive.wp vdd sae}}
    {sae_gate_b read_in left {xsae_gate_nb xsae_gate.wn vss sae_stack} {xsae_gate_pb xsae_gate.wp vdd sae_n}}
    {sae_gate_a rbl_done right {xsae_gate_na xsae_gate.wn sae_stack sae_n} {xsae_gate_pa xsae_gate.wp vdd sae_n}}
}

set inputs {pre_n_in read_in sa_iso_in we_en_in}
set outputs {pre_n sae sa_iso we_en}
set port_order {pre_n_in read_in rbl_done sa_iso_in we_en_in pre_n sae sa_iso we_en vdd vss}

# Clearances in x between a diffusion edge, a gate spine and the cell edge
set gap(edge,spine) 0.4
set gap(diff,spine) 0.25
set gap(spine,spine) 0.4
set gap(spine,diff) 0.25
set gap(diff,diff) 0.3

# Gate widths from the schematic's instance lines, as INSTANCE.wn and INSTANCE.wp
proc schematic_widths {path} {
    set file [open $path]
    set widths {}
    foreach line [split [read $file] "\n"] {
        if {![regexp {^(x\S+)\s} $line -> instance]} {
            continue
        }
        foreach {-> key value} [regexp -all -inline {\m(wn|wp)=([0-9.]+)} $line] {
            dict set widths $instance.$key $value
        }
    }
    close $file
    return $widths
}

# Column pitch, from the m1 rails of the drawn bit cell
proc column_pitch {} {
    global root
    gds read [file join $root build layout ebers_column.gds]
    load ebers_bitcell
    select top cell
    select area m1
    set bounds [select bbox]
    box values 0 0 1um 1um
    set unit [lindex [box values] 2]
    return [expr {([lindex $bounds 2] - [lindex $bounds 0]) / double($unit)}]
}

# Split a width into equal fingers no taller than HEIGHT, each on the 10 nm grid
proc fingers {width height} {
    set count [expr {max(1, int(ceil($width / $height - 1e-6)))}]
    while {1} {
        set each [expr {round($width / $count * 100.0) / 100.0}]
        if {$each < 0.42} {
            error "no finger split for $width um under $height um"
        }
        if {abs($each * $count - $width) <= 0.003 * $width} {
            return [list $count $each]
        }
        incr count
    }
}

proc parameters {type width} {
    global finger length
    lassign [fingers $width $finger($type)] count each
    return [list w $each l $length($type) nf $count viagate 0]
}

# Diffusion and li1 extents of a generated device about its origin, um
proc measure {generated type} {
    load $generated
    box values 0 0 1um 1um
    set unit [expr {double([lindex [box values] 2])}]
    select top cell
    select area [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    lassign [select bbox] x1 y1 x2 y2
    select top cell
    select area li
    lassign [select bbox] lx1 ly1 lx2 ly2
    return [list [expr {$x1 / $unit}] [expr {$y1 / $unit}] [expr {$x2 / $unit}] [expr {$y2 / $unit}] \
        [expr {$ly1 / $unit}] [expr {$ly2 / $unit}]]
}

proc on_grid {value} {
    expr {round($value * 200.0) / 200.0}
}

proc build {} {
    global subcolumns inputs outputs port_order gap columns out_dir root

    set widths [schematic_widths [file join $root spice ebers_control_driver.spice]]
    set resolved {}
    foreach subcolumn $subcolumns {
        foreach index {3 4} {
            set device [lindex $subcolumn $index]
            lset subcolumn $index 1 [dict get $widths [lindex $device 1]]
        }
        lappend resolved $subcolumn
    }
    set subcolumns $resolved

    set width [on_grid [expr {$columns * [column_pitch]}]]

    # Generate every device once and measure it
    new_cell ebers_control_driver_probe
    set probe_x 0
    foreach subcolumn $subcolumns {
        foreach type {n p} device [lrange $subcolumn 3 4] {
            lassign $device name size
            set generated [device ${type}fet_01v8 $name [incr probe_x 20] 0 {*}[parameters $type $size]]
            set shape($name) [measure $generated $type]
            load ebers_control_driver_probe
        }
    }

    # Rows, from the vss rail up
    set vss_y 0.29
    set rail_half 0.29
    set tap_half 0.165
    # Poly contacts keep 0.235 um from tap diffusion (licon.9 with psdm.5a).
    set pad_clear 0.24
    set n_pad 0
    set p_pad 0
    set n_height 0
    set p_height 0
    foreach subcolumn $subcolumns {
        lassign [lrange $subcolumn 3 4] n_device p_device
        lassign $shape([lindex $n_device 0]) x1 y1 x2 y2 ly1 ly2
        set n_pad [expr {max($n_pad, $y1 - $ly1, $ly2 - $y2)}]
        set n_height [expr {max($n_height, $y2 - $y1)}]
        lassign $shape([lindex $p_device 0]) x1 y1 x2 y2 ly1 ly2
        set p_pad [expr {max($p_pad, $y1 - $ly1, $ly2 - $y2)}]
        set p_height [expr {max($p_height, $y2 - $y1)}]
    }
    set n_bottom [on_grid [expr {$vss_y + $tap_half + $pad_clear + $n_pad}]]
    set n_top [expr {$n_bottom + $n_height}]
    # Poly pads overhang their li1 by 0.08 um and keep 0.23 um apart across the channel.
    set p_bottom [on_grid [expr {$n_top + $n_pad + 0.08 + 0.23 + $p_pad + 0.08}]]
    set p_top [expr {$p_bottom + $p_height}]
    set vdd_y [on_grid [expr {$p_top + $p_pad + $pad_clear + $tap_half}]]
    set height [on_grid [expr {$vdd_y + $tap_half + 0.18}]]
    set bar_y [on_grid [expr {($n_top + $p_bottom) / 2}]]

    # Positions along the strip, packed from the left, then moved to the right edge
    set cursor 0
    set last edge
    foreach subcolumn $subcolumns {
        lassign $subcolumn name net side n_device p_device
        set n_name [lindex $n_device 0]
        set p_name [lindex $p_device 0]
        set n_width [expr {[lindex $shape($n_name) 2] - [lindex $shape($n_name) 0]}]
        set p_width [expr {[lindex $shape($p_name) 2] - [lindex $shape($p_name) 0]}]
        set span [expr {max($n_width, $p_width)}]
        if {$side eq "left"} {
            set cursor [expr {$cursor + $gap($last,spine)}]
            set spine($name) $cursor
            set last spine
        }
        set left [expr {$cursor + $gap($last,diff)}]
        set centre($name) [on_grid [expr {$left + $span / 2}]]
        set cursor [expr {$left + $span}]
        set last diff
        if {$side eq "right"} {
            set cursor [expr {$cursor + $gap($last,spine)}]
            set spine($name) $cursor
            set last spine
        }
    }
    set shift [expr {$width - $gap(edge,spine) - $cursor}]
    if {$shift < 0} {
        error [format "strip needs %.2f um, the columns give %.2f um" \
            [expr {$cursor + $gap(edge,spine)}] $width]
    }
    foreach name [array names centre] {
        set centre($name) [on_grid [expr {$centre($name) + $shift}]]
        set spine($name) [on_grid [expr {$spine($name) + $shift}]]
    }

    new_cell ebers_control_driver

    # Devices and their strips
    foreach subcolumn $subcolumns {
        lassign $subcolumn name net side n_device p_device
        set x $centre($name)
        set spine_x $spine($name)
        set gate_of($net) $name
        set spine_low 1e9
        set spine_high -1e9
        foreach type {n p} device [list $n_device $p_device] {
            lassign $device device_name size even odd
            lassign $shape($device_name) x1 y1 x2 y2 ly1 ly2
            set origin_x [on_grid [expr {$x - ($x1 + $x2) / 2}]]
            if {$type eq "n"} {
                set origin_y [on_grid [expr {$n_bottom - $y1}]]
            } else {
                set origin_y [on_grid [expr {$p_top - $y2}]]
            }
            device ${type}fet_01v8 $device_name $origin_x $origin_y \
                {*}[parameters $type $size]
            set left [expr {$origin_x + $x1}]
            set right [expr {$origin_x + $x2}]
            set bottom [expr {$origin_y + $y1}]
            set top [expr {$origin_y + $y2}]
            set middle($device_name) [expr {($bottom + $top) / 2}]

            # Gate pads in two rows, joined along each row to the spine
            set row_low [expr {$origin_y + $ly1}]
            set row_high [expr {$origin_y + $ly2}]
            set far [expr {$side eq "left" ? $right - 0.06 : $left + 0.06}]
            rect li [expr {min($spine_x, $far)}] $row_low [expr {max($spine_x, $far)}] [expr {$row_low + 0.17}]
            rect li [expr {min($spine_x, $far)}] [expr {$row_high - 0.17}] [expr {max($spine_x, $far)}] $row_high
            set spine_low [expr {min($spine_low, $row_low)}]
            set spine_high [expr {max($spine_high, $row_high)}]

            # Source and drain strips to the rails, the channel bar or a stack link
            set count [lindex [parameters $type $size] 5]
            set pitch [expr {($right - $left - 0.29) / $count}]
            for {set strip 0} {$strip <= $count} {incr strip} {
                set strip_x [on_grid [expr {$left + 0.145 + $strip * $pitch}]]
                set strip_net [expr {$strip % 2 ? $odd : $even}]
                switch -glob -- $strip_net {
                    vss { vwire m1 $strip_x $vss_y $bottom 0.23 }
                    vdd { vwire m1 $strip_x $top $vdd_y 0.23 }
                    *_stack {
                        m1_m2 $strip_x $middle($device_name)
                        lappend stack($strip_net) $strip_x
                        set stack_y($strip_net) $middle($device_name)
                    }
                    default {
                        vwire m1 $strip_x [expr {$type eq "n" ? $top : $bottom}] $bar_y 0.23
                        lappend bar($strip_net) [expr {$strip_x - 0.115}] [expr {$strip_x + 0.115}]
                        if {$type eq "p"} {
                            lappend strips($strip_net) $strip_x
                        }
                    }
                }
            }
        }
        vwire li $spine_x $spine_low $spine_high
        set spine_middle($name) $middle([lindex $n_device 0])
    }

    # Stack links between series devices
    foreach net [array names stack] {
        set xs [lsort -real $stack($net)]
        hwire m2 $stack_y($net) [expr {[lindex $xs 0] - 0.13}] [expr {[lindex $xs end] + 0.13}] 0.32
    }

    # Gates driven inside the strip take their bar at the spine
    foreach net [array names bar] {
        if {[info exists gate_of($net)]} {
            set spine_x $spine($gate_of($net))
            square mcon $spine_x $bar_y 0.17
            lappend bar($net) [expr {$spine_x - 0.115}] [expr {$spine_x + 0.115}]
        }
        set xs [lsort -real $bar($net)]
        hwire m1 $bar_y [lindex $xs 0] [lindex $xs end] 0.32
    }

    # Outputs up to the top edge, each from the middle strip of its last PMOS
    foreach net $outputs {
        set xs $strips($net)
        set x [lindex $xs [expr {[llength $xs] / 2}]]
        m1_m2 $x $bar_y
        vwire m2 $x [expr {$bar_y - 0.16}] $height 0.26
        set pin($net) [list m2 [expr {$x - 0.13}] [expr {$height - 0.4}] [expr {$x + 0.13}] $height]
    }

    # Inputs from the bottom edge, to the spine beside their NMOS
    foreach net $inputs {
        set name $gate_of($net)
        set x $spine($name)
        set y $spine_middle($name)
        li_m2 $x $y
        vwire m2 $x 0 [expr {$y + 0.16}] 0.26
        set pin($net) [list m2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] 0.4]
    }

    # rbl_done from the right edge, in met1 along the channel
    set x $spine($gate_of(rbl_done))
    square mcon $x $bar_y 0.17
    hwire m1 $bar_y [expr {$x - 0.115}] $width 0.32
    set pin(rbl_done) [list m1 [expr {$width - 0.4}] [expr {$bar_y - 0.16}] $width [expr {$bar_y + 0.16}]]

    # Rails, taps and well
    hwire m1 $vss_y 0 $width [expr {2 * $rail_half}]
    hwire m1 $vdd_y 0 $width [expr {2 * $rail_half}]
    rect nwell 0 [expr {$p_bottom - 0.5}] $width $height
    set taps [expr {int(floor(($width - 1.0) / 1.6))}]
    set step [expr {($width - 1.0) / $taps}]
    for {set tap 0} {$tap <= $taps} {incr tap} {
        set x [on_grid [expr {0.5 + $tap * $step}]]
        tap p $x $vss_y
        tap n $x $vdd_y
    }
    set pin(vss) [list m1 0 [expr {$vss_y - $rail_half}] $width [expr {$vss_y + $rail_half}]]
    set pin(vdd) [list m1 0 [expr {$vdd_y - $rail_half}] $width [expr {$vdd_y + $rail_half}]]

    set index 0
    foreach net $port_order {
        port_label $net {*}$pin($net) [incr index]
    }

    property FIXED_BBOX "0 0 [grid $width] [grid $height]"
    gds write [file join $out_dir ebers_control_driver.gds]
    puts [format "ebers_control_driver: %.3f x %.3f um, devices over %.2f um" \
        $width $height [expr {$cursor + $gap(edge,spine)}]]
    foreach net $port_order {
        puts "port $net $pin($net)"
    }
}

if {[catch build message]} {
    puts stderr "ebers_control_driver.tcl: $message"
    exit 1
}
quit -noprompt
