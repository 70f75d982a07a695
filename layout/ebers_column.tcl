# EBERS column layout for SKY130, drawn in Magic batch mode

# Device sizes, um, after the schematic devices
# bit cell
set size(xpd_w) 0.84
set size(xpd_l) 0.15
set size(xpg_w) 0.46
set size(xpg_l) 0.15
set size(xpu_w) 0.42
set size(xpu_l) 0.18

# precharge
set size(xpre_w) 1.26
set size(xpre_l) 0.15
set size(xeq_w) 0.42
set size(xeq_l) 0.15
# write driver
set size(xen_w) 1.2
set size(xen_l) 0.15
set size(xdat_w) 1.2
set size(xdat_l) 0.15
set size(xdin_n_wn) 0.42
set size(xdin_n_wp) 0.84

# sense amplifier
set size(xiso_w) 0.55
set size(xiso_l) 0.15
set size(xrestore_en_w) 0.42
set size(xrestore_en_l) 0.15
set size(xrestore_sn_w) 0.42
set size(xrestore_snb_w) 0.42
set size(xrestore_l) 0.15
set size(xlatch_n_w) 1.0
set size(xlatch_n_l) 0.3
set size(xlatch_p_w) 1.0
set size(xlatch_p_l) 0.15
set size(xtail_w) 1.0
set size(xtail_l) 0.15
set size(xlatch_q_wn) 1.26
set size(xlatch_q_wp) 0.42
set size(xlatch_qb_wn) 1.26
set size(xlatch_qb_wp) 0.42
set size(xdout_wn) 0.6
set size(xdout_wp) 1.2

# Gate length of every ebers_inv, ebers_nand2 and ebers_nand3
set size(gate_nl) 0.15
set size(gate_pl) 0.18

set rows 16

# Output
set root [file dirname [file dirname [file normalize [info script]]]]
set out_dir [file join $root build layout]
file mkdir $out_dir

source [file join [file dirname [file normalize [info script]]] ebers_draw.tcl]

# Painted strips of the sense amplifier
# Gates run vertically and a device's width runs up the column, so every block keeps
# to the cell pitch. A strip is a row of diffusion given by its items, {c X} for a
# contact column and {g X L} for a gate, at their centres.
proc strip {type bottom width items} {
    set first [lindex $items 0 1]
    set last [lindex $items end 1]
    rect [expr {$type eq "n" ? "ndiff" : "pdiff"}] [expr {$first - 0.145}] $bottom \
        [expr {$last + 0.145}] [expr {$bottom + $width}]
    foreach item $items {
        lassign $item kind x length
        if {$kind eq "c"} {
            contacts [expr {$type eq "n" ? "ndc" : "pdc"}] $x $bottom [expr {$bottom + $width}]
        } else {
            rect poly [expr {$x - $length / 2}] [expr {$bottom - 0.13}] \
                [expr {$x + $length / 2}] [expr {$bottom + $width + 0.13}]
        }
    }
}

# A column of diffusion contacts at X under one li1 strip, an odd number of them
# 0.1 um inside the strip, so that one sits at the middle where a via may stack
proc contacts {type x bottom top} {
    set middle [expr {($bottom + $top) / 2}]
    set reach [expr {max(0, ($top - $bottom) / 2 - 0.185)}]
    set pairs [expr {int(floor($reach / 0.34 + 1e-6))}]
    for {set index -$pairs} {$index <= $pairs} {incr index} {
        square $type $x [expr {$middle + $index * 0.34}] 0.17
    }
    rect li [expr {$x - 0.085}] [expr {$middle - $pairs * 0.34 - 0.165}] \
        [expr {$x + 0.085}] [expr {$middle + $pairs * 0.34 + 0.165}]
}

# Poly contact with its pad; li1 widens across (h) or along (v) the column
proc poly_pad {x y {direction h}} {
    rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    square pc $x $y 0.17
    if {$direction eq "h"} {
        rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    } else {
        rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    }
}


# Generated devices
# The write driver and precharge transistors are kit devices from the generator, with
# li1 only on their contacts. Gates run vertically and a width runs up the column.

# Gate contact pad centre from the diffusion edge, and the finger pitch of a
# multi-finger device at l = 0.15 and 0.18
set pad_gap(n) 0.275
set pad_gap(p) 0.32
set finger 0.48

# Contact column offset from the gate of a one-finger device
proc reach {l} {
    expr {$l / 2 + 0.145}
}

# Device placed by the centre of its diffusion. PADS is top, bottom or both; with a
# contact on one side only, the generator centres the device with that contact.
proc fet {type name x y w l nf pads} {
    set parameters [list w $w l $l nf $nf viasrc 0 viadrn 0 viagate 0]
    set shift [expr {$nf == 1 ? ($type eq "n" ? 0.155 : 0.18) : 0}]
    switch $pads {
        top {
            lappend parameters topc 1 botc 0
            set y [expr {$y + $shift}]
        }
        bottom {
            lappend parameters topc 0 botc 1
            set y [expr {$y - $shift}]
        }
        default {
            lappend parameters topc 1 botc 1
        }
    }
    device ${type}fet_01v8 $name $x $y {*}$parameters
}

# Bit cell
# One horizontal NMOS strip, bl | pass | q | pull-down | vss | pull-down | qb | pass | blb,
# under a PMOS strip q | pull-up | vdd | pull-up | qb in the n-well. vss runs along the
# bottom edge and vdd along the top edge, each with its tap, so a row mirrored about
# either edge shares them. The cross-coupling is two li1 bars between the strips.
proc draw_bitcell {} {
    global size cell

    set contact 0.17
    set to_gate 0.06
    set end 0.06
    set pd_w $size(xpd_w)
    set pd_l $size(xpd_l)
    set pg_w $size(xpg_w)
    set pg_l $size(xpg_l)
    set pu_w $size(xpu_w)
    set pu_l $size(xpu_l)
    set gate_l [expr {max($pd_l, $pu_l)}]

    # x, relative to the vss contact
    set step [expr {$gate_l / 2 + $to_gate + $contact / 2}]
    set gate_r $step
    set node_r [expr {2 * $step}]

    # The strip widens 0.26 um before the pull-down gate (poly.7), and the pass gate
    # poly keeps 0.08 um from that step (poly.4).
    set jog_r [expr {max($gate_r + $pd_l / 2 + 0.26, $node_r + $contact / 2 + 0.06)}]
    set pass_r [expr {$jog_r + 0.08 + $pg_l / 2}]
    set bit_r [expr {$pass_r + $pg_l / 2 + $to_gate + $contact / 2}]
    set strip_r [expr {$bit_r + $contact / 2 + $end}]
    set half [expr {$strip_r + 0.135}]
    set width [expr {2 * $half}]
    set xc $half

    foreach side {-1 1} {
        set x(gate,$side) [expr {$xc + $side * $gate_r}]
        set x(node,$side) [expr {$xc + $side * $node_r}]
        set x(jog,$side) [expr {$xc + $side * $jog_r}]
        set x(pass,$side) [expr {$xc + $side * $pass_r}]
        set x(bit,$side) [expr {$xc + $side * $bit_r}]
    }
    set strip_left [expr {$xc - $strip_r}]
    set strip_right [expr {$xc + $strip_r}]

    # y, from the shared vss edge
    set wl_y 0.40
    set n_bottom 0.68
    set n_top [expr {$n_bottom + max($pd_w, $pg_w)}]
    set bar(-1) [expr {$n_top + 0.28}]
    set bar(1) [expr {$bar(-1) + 0.44}]
    set p_bottom [expr {$bar(1) + 0.085 + 0.24}]
    set p_top [expr {$p_bottom + $pu_w}]
    set height [expr {$p_top + 0.435}]
    set well_bottom [expr {$p_bottom - 0.2}]

    # NMOS strip
    rect ndiff $strip_left $n_bottom $x(jog,-1) [expr {$n_bottom + $pg_w}]
    rect ndiff $x(jog,-1) $n_bottom $x(jog,1) [expr {$n_bottom + $pd_w}]
    rect ndiff $x(jog,1) $n_bottom $strip_right [expr {$n_bottom + $pg_w}]

    # PMOS strip and well
    rect pdiff [expr {$x(node,-1) - $contact / 2 - $end}] $p_bottom \
        [expr {$x(node,1) + $contact / 2 + $end}] $p_top
    rect nwell 0 $well_bottom $width [expr {$height + 0.345}]

    # Pass gates, with the wordline contact under the strip
    foreach side {-1 1} {
        set px $x(pass,$side)
        rect poly [expr {$px - $pg_l / 2}] 0.235 [expr {$px + $pg_l / 2}] \
            [expr {$n_bottom + $pg_w + 0.13}]
        rect poly [expr {$px - 0.135}] 0.235 [expr {$px + 0.135}] 0.565
        square pc $px $wl_y $contact
        square mcon $px $wl_y $contact
        rect li [expr {$px - 0.085}] 0.235 [expr {$px + 0.085}] 0.565
    }

    # Inverter gates, each shared by a pull-down and a pull-up, changing length under
    # their contact pad
    foreach side {-1 1} {
        set gx $x(gate,$side)
        set pad_y $bar([expr {-$side}])
        rect poly [expr {$gx - $pd_l / 2}] [expr {$n_bottom - 0.13}] \
            [expr {$gx + $pd_l / 2}] $pad_y
        rect poly [expr {$gx - $pu_l / 2}] $pad_y \
            [expr {$gx + $pu_l / 2}] [expr {$p_top + 0.13}]
    }

    # Cross-coupling: the q bar reaches the right gate low, the qb bar the left gate high
    set n_contact_y [expr {$n_top - 0.145}]
    set p_contact_y [expr {$p_bottom + $pu_w / 2}]
    foreach side {-1 1} {
        set nx $x(node,$side)
        set gx $x(gate,[expr {-$side}])
        set y $bar($side)
        square ndc $nx $n_contact_y $contact
        square pdc $nx $p_contact_y $contact
        # The run between the strips steps 0.12 um outwards to clear the far bar's pad.
        set outer [expr {$nx + $side * 0.205}]
        set inner [expr {$nx + $side * 0.035}]
        set back [expr {$nx - $side * 0.165}]
        rect li [expr {min($outer, $back)}] [expr {$n_contact_y - 0.085}] \
            [expr {max($outer, $back)}] [expr {$n_contact_y + 0.085}]
        rect li [expr {$nx - 0.085}] [expr {$p_contact_y - 0.165}] \
            [expr {$nx + 0.085}] [expr {$p_contact_y + 0.165}]
        rect li [expr {min($outer, $inner)}] $n_contact_y [expr {max($outer, $inner)}] $p_contact_y
        rect li [expr {min($outer, $gx - $side * 0.085)}] [expr {$y - 0.085}] \
            [expr {max($outer, $gx - $side * 0.085)}] [expr {$y + 0.085}]
        rect poly [expr {$gx - 0.135}] [expr {$y - 0.165}] [expr {$gx + 0.135}] [expr {$y + 0.165}]
        square pc $gx $y $contact
        rect li [expr {$gx - 0.085}] [expr {$y - 0.165}] [expr {$gx + 0.085}] [expr {$y + 0.165}]
    }

    # vss contact and substrate tap on the bottom edge
    set vss_y [expr {$n_bottom + 0.145}]
    square ndc $xc $vss_y $contact
    rect li [expr {$xc - 0.085}] -0.085 [expr {$xc + 0.085}] [expr {$vss_y + 0.165}]
    rect psd [expr {$xc - 0.205}] -0.165 [expr {$xc + 0.205}] 0.165
    square psc $xc 0 $contact
    square mcon $xc 0 $contact
    rect li [expr {$xc - 0.165}] -0.085 [expr {$xc + 0.165}] 0.085

    # vdd contact and well tap on the top edge
    square pdc $xc $p_contact_y $contact
    rect li [expr {$xc - 0.085}] [expr {$p_contact_y - 0.165}] [expr {$xc + 0.085}] [expr {$height + 0.085}]
    rect nsd [expr {$xc - 0.205}] [expr {$height - 0.165}] [expr {$xc + 0.205}] [expr {$height + 0.165}]
    square nsc $xc $height $contact
    square mcon $xc $height $contact
    rect li [expr {$xc - 0.165}] [expr {$height - 0.085}] [expr {$xc + 0.165}] [expr {$height + 0.085}]

    # Bit-line contacts up to met2
    set bit_y [expr {$n_bottom + $pg_w / 2}]
    foreach side {-1 1} {
        set bx $x(bit,$side)
        square ndc $bx $bit_y $contact
        square mcon $bx $bit_y $contact
        rect li [expr {$bx - 0.165}] [expr {$bit_y - 0.085}] [expr {$bx + 0.165}] [expr {$bit_y + 0.085}]
        rect m1 [expr {$bx - 0.13}] [expr {$bit_y - 0.16}] [expr {$bx + 0.13}] [expr {$bit_y + 0.16}]
        square via1 $bx $bit_y 0.26
        rect m2 [expr {$bx - 0.13}] 0 [expr {$bx + 0.13}] $height
    }

    # Rails and wordline
    rect m1 0 -0.13 $width 0.13
    rect m1 0 [expr {$height - 0.13}] $width [expr {$height + 0.13}]
    rect m1 0 0.27 $width 0.53

    port_label bl m2 [expr {$x(bit,-1) - 0.13}] 0 [expr {$x(bit,-1) + 0.13}] $height 1
    port_label blb m2 [expr {$x(bit,1) - 0.13}] 0 [expr {$x(bit,1) + 0.13}] $height 2
    port_label wl m1 0 0.27 $width 0.53 3
    port_label vdd m1 0 [expr {$height - 0.13}] $width [expr {$height + 0.13}] 4
    port_label vss m1 0 -0.13 $width 0.13 5

    set cell(bitcell,width) $width
    set cell(bitcell,height) $height
    set cell(bitcell,bit_l) $x(bit,-1)
    set cell(bitcell,bit_r) $x(bit,1)
}

# Array
# Row 0 sits on the periphery. Odd rows are mirrored so that each pair of rows shares
# its vdd rail and n-well, and each pair boundary its vss rail and taps. The supplies
# are strapped up the column in met2 between the bit lines.
proc draw_array {} {
    global cell rows
    set width $cell(bitcell,width)
    set height $cell(bitcell,height)

    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$row * $height}]
        box values 0um [grid $y] 0um [grid $y]
        getcell ebers_bitcell
        identify xcell$row
        # A flip turns the cell within its drawn extent, which overhangs the row, so
        # it is moved back to mirror about the row's own edges.
        if {$row % 2} {
            lassign [box values] left bottom right top
            upsidedown
            set shift [expr {$height - ($bottom + $top) / 200.0 + 2 * $y}]
            if {$shift < 0} {
                move down [grid [expr {-$shift}]]
            } elseif {$shift > 0} {
                move up [grid $shift]
            }
        }
    }

    set top [expr {$rows * $height}]
    set vss_x [expr {$width / 2 - 0.4}]
    set vdd_x [expr {$width / 2 + 0.4}]
    rect m2 [expr {$vss_x - 0.15}] -0.2 [expr {$vss_x + 0.15}] [expr {$top + 0.2}]
    rect m2 [expr {$vdd_x - 0.15}] -0.2 [expr {$vdd_x + 0.15}] [expr {$top + 0.2}]
    for {set row 0} {$row <= $rows} {incr row} {
        set y [expr {$row * $height}]
        if {$row % 2} {
            square via1 $vdd_x $y 0.26
        } else {
            square via1 $vss_x $y 0.26
        }
    }

    # Wordline ports, on a met1 patch over each row's line
    for {set row 0} {$row < $rows} {incr row} {
        if {$row % 2} {
            set y [expr {($row + 1) * $height - 0.4}]
        } else {
            set y [expr {$row * $height + 0.4}]
        }
        rect m1 0 [expr {$y - 0.13}] 0.4 [expr {$y + 0.13}]
        port_label wl$row m1 0 [expr {$y - 0.13}] 0.4 [expr {$y + 0.13}] [expr {$row + 1}]
    }

    set cell(array,vss_x) $vss_x
    set cell(array,vdd_x) $vdd_x
    set cell(array,top) $top
}


# Write driver under the array's bottom vss rail. Each bit line has one two-finger
# device, the enable finger at the bit line and the data finger at vss, and the enable
# gates of the two meet on one line between them. The din inverter sits below in the
# n-well that the precharge continues.
proc draw_write_driver {} {
    global size cell pad_gap finger
    set width $cell(bitcell,width)
    set bl $cell(bitcell,bit_l)
    set blb $cell(bitcell,bit_r)
    set xc [expr {$width / 2}]
    if {$size(xen_w) != $size(xdat_w) || $size(xen_l) != $size(xdat_l)} {
        error "the write driver needs xen and xdat of one size"
    }
    set w $size(xen_w)
    set l $size(xen_l)

    hwire m1 0 0 $width
    tap p $xc 0

    # bl stack bl | we_en | mid | din_n | vss over the blb stack vss | din | mid | we_en | blb
    set din_n_y -0.55
    set top_bl [expr {$din_n_y - $pad_gap(n)}]
    set mid_bl [expr {$top_bl - $w / 2}]
    set we_y [expr {$top_bl - $w - $pad_gap(n)}]
    set top_blb [expr {$we_y - $pad_gap(n)}]
    set mid_blb [expr {$top_blb - $w / 2}]
    set din_y [expr {$top_blb - $w - $pad_gap(n)}]
    set x_bl [expr {$bl + $finger}]
    set x_blb [expr {$blb - $finger}]
    fet n xdrive_bl $x_bl $mid_bl $w $l 2 both
    fet n xdrive_blb $x_blb $mid_blb $w $l 2 both
    hwire li $we_y [expr {$x_bl - $finger / 2 - 0.165}] [expr {$x_blb + $finger / 2 + 0.165}] 0.17

    li_m2 $bl $mid_bl
    vwire m2 $bl 0 $mid_bl 0.26
    li_m2 $blb $mid_blb
    vwire m2 $blb 0 $mid_blb 0.26

    # din inverter, NMOS over PMOS with their gate contacts joined between them
    set inv_x 0.90
    set n_l $size(gate_nl)
    set p_l $size(gate_pl)
    set n_top [expr {$top_blb - $w - 0.27}]
    set n_mid [expr {$n_top - $size(xdin_n_wn) / 2}]
    set n_pad [expr {$n_top - $size(xdin_n_wn) - $pad_gap(n)}]
    set p_top [expr {$n_top - $size(xdin_n_wn) - 1.135}]
    set p_mid [expr {$p_top - $size(xdin_n_wp) / 2}]
    set p_pad [expr {$p_top + $pad_gap(p)}]
    fet n xdin_n_n $inv_x $n_mid $size(xdin_n_wn) $n_l 1 bottom
    fet p xdin_n_p $inv_x $p_mid $size(xdin_n_wp) $p_l 1 top
    vwire li $inv_x $p_pad $n_pad

    # din from the blb stack's data gate down to the inverter
    set din_x [expr {$x_blb - $finger / 2}]
    vwire li $din_x $din_y [expr {$p_pad - 0.085}]
    hwire li $p_pad $inv_x [expr {$din_x + 0.085}] 0.17
    set din_port [expr {$p_pad + 0.1}]
    li_m1 $din_x $din_port

    # din_n in met2 from the inverter up to the bl stack's data gate
    set out_n [expr {$inv_x - [reach $n_l]}]
    set out_p [expr {$inv_x - [reach $p_l]}]
    rect li [expr {$out_n - 0.085}] [expr {$din_n_y - 0.085}] [expr {$x_bl + $finger / 2 + 0.165}] [expr {$din_n_y + 0.085}]
    li_m2 $out_n $din_n_y
    li_m2 $out_n $n_mid
    square mcon $out_p $p_mid 0.17
    m1_m2 $out_n $p_mid
    vwire m2 $out_n $din_n_y $p_mid 0.14

    # vss down the centre in met1 to both stacks and the inverter
    set vss_n [expr {$inv_x + [reach $n_l]}]
    rect m1 1.0 0 1.45 [expr {$n_mid - 0.15}]
    square mcon [expr {$x_bl + $finger}] $mid_bl 0.17
    square mcon [expr {$x_blb - $finger}] $mid_blb 0.17
    square mcon $vss_n $n_mid 0.17

    # vdd rail and the n-well, which the precharge continues
    set vdd_x [expr {$inv_x + [reach $p_l]}]
    set vdd_y [expr {$p_top - $size(xdin_n_wp) - 0.45}]
    hwire m1 $vdd_y 0 $width
    tap n $vdd_x $vdd_y
    vwire li $vdd_x $p_mid [expr {$vdd_y - 0.085}]
    rect nwell -0.05 [expr {$vdd_y - 0.4}] [expr {$width + 0.05}] [expr {$p_pad + 0.18}]

    set we_x [expr {$x_bl - $finger / 2}]
    li_m1 $we_x $we_y
    port_label bl m2 [expr {$bl - 0.13}] $mid_bl [expr {$bl + 0.13}] 0 1
    port_label blb m2 [expr {$blb - 0.13}] $mid_blb [expr {$blb + 0.13}] 0 2
    port_label din m1 [expr {$din_x - 0.17}] [expr {$din_port - 0.13}] [expr {$din_x + 0.17}] [expr {$din_port + 0.13}] 3
    port_label we_en m1 [expr {$we_x - 0.17}] [expr {$we_y - 0.13}] [expr {$we_x + 0.17}] [expr {$we_y + 0.13}] 4
    port_label vdd m1 0 [expr {$vdd_y - 0.13}] $width [expr {$vdd_y + 0.13}] 5
    port_label vss m1 0 -0.13 $width 0.13 6

    set cell(write,vdd_y) $vdd_y
    set cell(write,bottom) [expr {$vdd_y - 0.4}]
    set cell(write,din) [list $din_x $din_port]
    set cell(write,we_en) [list $we_x $we_y]
    set cell(write,vss_via) [list 1.225 $mid_bl]
}

# Precharge and equalize under the write driver, in its n-well. The precharge pair
# hangs from the vdd rail with its gate contacts below, and the equalize device below
# them takes its gate contact from the same pre_n line.
proc draw_precharge {} {
    global size cell pad_gap
    set width $cell(bitcell,width)
    set bl $cell(bitcell,bit_l)
    set blb $cell(bitcell,bit_r)
    set xc [expr {$width / 2}]
    set rail_y $cell(write,vdd_y)
    set pre_l $size(xpre_l)
    set pre_w $size(xpre_w)
    set eq_l $size(xeq_l)
    set eq_w $size(xeq_w)

    hwire m1 $rail_y 0 $width
    tap n 2.0 $rail_y

    # Precharge pair bl | pre_n | vdd and vdd | pre_n | blb
    set pre_top [expr {$rail_y - 0.45}]
    set pre_mid [expr {$pre_top - $pre_w / 2}]
    set pre_y [expr {$pre_top - $pre_w - $pad_gap(p)}]
    set x_bl [expr {$bl + [reach $pre_l]}]
    set x_blb [expr {$blb - [reach $pre_l]}]
    fet p xpre_bl $x_bl $pre_mid $pre_w $pre_l 1 bottom
    fet p xpre_blb $x_blb $pre_mid $pre_w $pre_l 1 bottom
    set vdd_l [expr {$x_bl + [reach $pre_l]}]
    set vdd_r [expr {$x_blb - [reach $pre_l]}]
    vwire li $vdd_l $pre_mid [expr {$rail_y + 0.085}]
    hwire li $rail_y $vdd_l $vdd_r 0.17
    vwire li $vdd_r $pre_mid [expr {$rail_y + 0.085}]

    # Equalize bl | pre_n | blb
    set eq_top [expr {$pre_y - $pad_gap(p)}]
    set eq_mid [expr {$eq_top - $eq_w / 2}]
    fet p xeq $xc $eq_mid $eq_w $eq_l 1 top
    set eq_bl [expr {$xc - [reach $eq_l]}]
    set eq_blb [expr {$xc + [reach $eq_l]}]
    hwire li $pre_y [expr {$x_bl - 0.165}] [expr {$x_blb + 0.165}] 0.17

    # Bit lines down from the write driver
    foreach x [list $bl $blb] eq_x [list $eq_bl $eq_blb] {
        li_m2 $x $pre_mid
        square mcon $eq_x $eq_mid 0.17
        hwire m1 $eq_mid $x [expr {$eq_x + ($eq_x < $xc ? 0.145 : -0.145)}]
        m1_m2 $x $eq_mid
        vwire m2 $x $rail_y $eq_mid 0.26
    }

    set bottom [expr {$eq_top - $eq_w - 0.2}]
    rect nwell -0.05 $bottom [expr {$width + 0.05}] [expr {$rail_y + 0.4}]

    li_m1 $xc $pre_y
    port_label bl m2 [expr {$bl - 0.13}] $eq_mid [expr {$bl + 0.13}] $rail_y 1
    port_label blb m2 [expr {$blb - 0.13}] $eq_mid [expr {$blb + 0.13}] $rail_y 2
    port_label pre_n m1 [expr {$xc - 0.17}] [expr {$pre_y - 0.13}] [expr {$xc + 0.17}] [expr {$pre_y + 0.13}] 3
    port_label vdd m1 0 [expr {$rail_y - 0.13}] $width [expr {$rail_y + 0.13}] 4

    set cell(precharge,pad_y) $pre_y
    set cell(precharge,bottom) $bottom
    set cell(precharge,eq_mid) $eq_mid
}

# Via stack from a met1 rail up to a met3 strap
proc m1_m3 {x y} {
    square via1 $x $y 0.26
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.17}] [expr {$x + 0.13}] [expr {$y + 0.17}]
    square via2 $x $y 0.28
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
}

# li1 column at X from Y1 to Y2 that steps sideways to SIDE_X between JOG1 and JOG2
proc li_detour {x y1 y2 side_x jog1 jog2} {
    vwire li $x $y1 [expr {$jog1 - 0.17}]
    rect li [expr {min($x, $side_x) - 0.085}] [expr {$jog1 - 0.17}] [expr {max($x, $side_x) + 0.085}] $jog1
    vwire li $side_x $jog1 $jog2
    rect li [expr {min($x, $side_x) - 0.085}] $jog2 [expr {max($x, $side_x) + 0.085}] [expr {$jog2 + 0.17}]
    vwire li $x [expr {$jog2 + 0.17}] $y2
}

# Sense amplifier core, in the n-well under its own vdd rail below the precharge: the two
# isolation pairs, the restore devices, the latch PMOS over the latch NMOS with
# their gates shared and cross-coupled in li1 between them, and the tail. sn and
# snb run down the column in li1 at the left and right, sae in met2 at the left.
proc draw_sense_core {} {
    global size cell
    set width $cell(bitcell,width)
    set bl $cell(bitcell,bit_l)
    set blb $cell(bitcell,bit_r)
    set xc [expr {$width / 2}]
    set sn 0.40
    set snb [expr {$width - $sn}]
    set sae_x 0.2
    set pre_x $xc

    # vdd rail and well tap under the precharge
    set y0 [expr {$cell(precharge,bottom) - 0.25}]
    hwire m1 $y0 0 $width
    tap n 0.6 $y0

    # Isolation pairs, sn | sa_iso | sae | bl and blb | sae | sa_iso | snb
    set iso_l $size(xiso_l)
    set iso_w $size(xiso_w)
    set iso_in [expr {$sn + 0.145 + $iso_l / 2}]
    set iso_sae [expr {$iso_in + 0.21 + $iso_l}]
    set iso_bl [expr {$iso_sae + 0.145 + $iso_l / 2}]
    set iso_in_r [expr {$width - $iso_in}]
    set iso_sae_r [expr {$width - $iso_sae}]
    set iso_blb [expr {$width - $iso_bl}]

    set lane_a [expr {$y0 - 0.45}]
    set s1_top [expr {$lane_a - 0.51}]
    set s1_bottom [expr {$s1_top - $iso_w}]
    set s2_top [expr {$s1_bottom - 0.27}]
    set s2_bottom [expr {$s2_top - $iso_w}]
    set lane_b [expr {$s2_bottom - 0.51}]

    strip p $s1_bottom $iso_w [list [list c $sn] [list g $iso_in $iso_l] [list g $iso_sae $iso_l] [list c $iso_bl]]
    strip p $s2_bottom $iso_w [list [list c $iso_blb] [list g $iso_sae_r $iso_l] [list g $iso_in_r $iso_l] [list c $snb]]
    vwire poly $iso_sae $s1_top $s2_bottom $iso_l
    vwire poly $iso_in_r $s1_top $s2_bottom $iso_l

    # sa_iso above, sae below
    foreach x [list $iso_in $iso_in_r] {
        vwire poly $x $s1_top $lane_a $iso_l
        poly_pad $x $lane_a
        li_m1 $x $lane_a
    }
    hwire m1 $lane_a $iso_in $iso_in_r 0.14
    foreach x [list $iso_sae $iso_sae_r] {
        vwire poly $x $s2_bottom $lane_b $iso_l
        poly_pad $x $lane_b
        li_m1 $x $lane_b
    }
    hwire m1 $lane_b $sae_x $iso_sae_r 0.14
    m1_m2 $sae_x $lane_b

    # Bit lines in over met1
    set s1_mid [expr {($s1_top + $s1_bottom) / 2}]
    set s2_mid [expr {($s2_top + $s2_bottom) / 2}]
    li_m1 $iso_bl $s1_mid
    hwire m1 $s1_mid $bl $iso_bl
    m1_m2 $bl $s1_mid
    vwire m2 $bl $s1_mid 0 0.26
    li_m1 $iso_blb $s2_mid
    hwire m1 $s2_mid $iso_blb $blb
    m1_m2 $blb $s2_mid
    vwire m2 $blb $s2_mid 0 0.26

    # Restore devices for sn and snb with pch at their inner ends, in the row below an empty
    # one. An equalizer between sn and snb was taken out, because pre_n alone gated it and it
    # shorted the latch while sae still held it after a read.
    set rs_l $size(xrestore_l)
    set rs_in [expr {$sn + 0.145 + $rs_l / 2}]
    set rs_in_r [expr {$width - $rs_in}]
    set pch_l [expr {$rs_in + 0.145 + $rs_l / 2}]
    set pch_r [expr {$width - $pch_l}]
    set s3_top [expr {$lane_b - 0.51}]
    set s3_bottom [expr {$s3_top - $size(xrestore_sn_w)}]
    set s4_top [expr {$s3_bottom - 0.27}]
    if {$size(xrestore_sn_w) != $size(xrestore_snb_w)} {
        error "the restore row needs xrestore_sn and xrestore_snb of one width"
    }
    set s4_bottom [expr {$s4_top - $size(xrestore_sn_w)}]
    set lane_c [expr {$s4_bottom - 0.32}]

    strip p $s4_bottom $size(xrestore_sn_w) [list [list c $sn] [list g $rs_in $rs_l] [list c $pch_l]]
    strip p $s4_bottom $size(xrestore_snb_w) [list [list c $pch_r] [list g $rs_in_r $rs_l] [list c $snb]]
    vwire poly $rs_in $s4_top $lane_c $rs_l
    vwire poly $rs_in_r $s4_bottom $lane_c $rs_l
    foreach x [list $rs_in $rs_in_r] {
        poly_pad $x $lane_c v
        li_m1 $x $lane_c
    }
    hwire m1 $lane_c $rs_in $rs_in_r 0.14
    m1_m2 $pre_x $lane_c
    vwire m2 $pre_x $cell(precharge,pad_y) $lane_c 0.14
    m1_m2 $pre_x $cell(precharge,pad_y)

    set s4_mid [expr {($s4_top + $s4_bottom) / 2}]
    li_m2 $pch_l $s4_mid
    li_m2 $pch_r $s4_mid

    # Restore enables, pch | sae | vdd | sae | pch, one for each side. A shared pch would
    # join sn and snb through the two restore devices while pre_n is low and sae still
    # holds the latch.
    set en_l $size(xrestore_en_l)
    set en_vdd $xc
    set en_gate [expr {($pch_l + $en_vdd) / 2}]
    set en_gate_r [expr {$width - $en_gate}]
    set s5_top [expr {$lane_c - 0.325}]
    set s5_bottom [expr {$s5_top - $size(xrestore_en_w)}]
    set lane_d [expr {$s5_bottom - 0.32}]
    strip p $s5_bottom $size(xrestore_en_w) [list [list c $pch_l] [list g $en_gate $en_l] [list c $en_vdd] \
        [list g $en_gate_r $en_l] [list c $pch_r]]
    set s5_mid [expr {($s5_top + $s5_bottom) / 2}]
    foreach x [list $pch_l $pch_r] {
        li_m2 $x $s5_mid
        vwire m2 $x $s4_mid $s5_mid 0.14
    }
    foreach x [list $en_gate $en_gate_r] {
        vwire poly $x $s5_bottom [expr {$lane_d + 0.075}] $en_l
    }
    rect poly $pch_l [expr {$lane_d - 0.165}] [expr {$en_gate_r + $en_l / 2}] [expr {$lane_d + 0.165}]
    poly_pad $pch_l $lane_d v
    li_m1 $pch_l $lane_d
    hwire m1 $lane_d $sae_x $pch_l 0.14
    m1_m2 $sae_x $lane_d

    # vdd rail
    set rail_d [expr {$lane_d - 0.45}]
    hwire m1 $rail_d 0 $width
    tap n [expr {$en_vdd + 0.03}] $rail_d
    vwire li $en_vdd $s5_mid $rail_d
    m1_m3 $cell(array,vdd_x) $rail_d

    # Latch PMOS over latch NMOS, sn | snb gate | vdd or tail | sn gate | snb
    set lp_l $size(xlatch_p_l)
    set ln_l $size(xlatch_n_l)
    set latch_l [expr {max($lp_l, $ln_l)}]
    set gate_l [expr {$xc - 0.145 - $latch_l / 2}]
    set gate_r [expr {$xc + 0.145 + $latch_l / 2}]
    set s6_top [expr {$rail_d - 0.44}]
    set s6_bottom [expr {$s6_top - $size(xlatch_p_w)}]
    set bar_up [expr {$s6_bottom - 0.325}]
    set bar_low [expr {$bar_up - 0.44}]
    set s7_top [expr {$bar_low - 0.28}]
    set s7_bottom [expr {$s7_top - $size(xlatch_n_w)}]

    # Every contact sits next to its gate, so the sn, snb and tail junctions are no
    # larger than drawn in the schematic. li1 fills across to the sn and snb columns.
    set p_in [expr {$gate_l - $lp_l / 2 - 0.145}]
    set n_in [expr {$gate_l - $ln_l / 2 - 0.145}]
    strip p $s6_bottom $size(xlatch_p_w) [list [list c $p_in] [list g $gate_l $lp_l] [list c $xc] \
        [list g $gate_r $lp_l] [list c [expr {$width - $p_in}]]]
    strip n $s7_bottom $size(xlatch_n_w) [list [list c $n_in] [list g $gate_l $ln_l] [list c $xc] \
        [list g $gate_r $ln_l] [list c [expr {$width - $n_in}]]]
    foreach {bottom w x} [list $s6_bottom $size(xlatch_p_w) $p_in $s7_bottom $size(xlatch_n_w) $n_in] {
        set reach [expr {int(floor(max(0, $w / 2 - 0.185) / 0.34 + 1e-6)) * 0.34 + 0.165}]
        set mid [expr {$bottom + $w / 2}]
        rect li [expr {$sn - 0.085}] [expr {$mid - $reach}] [expr {$x + 0.085}] [expr {$mid + $reach}]
        rect li [expr {$width - $x - 0.085}] [expr {$mid - $reach}] [expr {$snb + 0.085}] [expr {$mid + $reach}]
    }
    vwire li $xc [expr {($s6_top + $s6_bottom) / 2}] $rail_d
    rect nwell -0.05 [expr {$s6_bottom - 0.2}] [expr {$width + 0.05}] [expr {$y0 + 0.4}]

    # Cross-coupling: the sn bar to the right gate low, the snb bar to the left gate high
    vwire poly $gate_l $s6_bottom $bar_up $lp_l
    vwire poly $gate_l $bar_up $s7_top $ln_l
    vwire poly $gate_r $s6_bottom $bar_low $lp_l
    vwire poly $gate_r $bar_low $s7_top $ln_l
    poly_pad $gate_l $bar_up v
    poly_pad $gate_r $bar_low v
    hwire li $bar_up $gate_l $snb 0.17
    hwire li $bar_low $sn $gate_r 0.17

    # Tail in two halves, vss | sae | tail | sae | vss, sharing the latch's tail column
    set tail_l $size(xtail_l)
    set tail_w [expr {$size(xtail_w) / 2}]
    set tail_step [expr {0.145 + $tail_l / 2}]
    set tail_gates [list [expr {$xc - $tail_step}] [expr {$xc + $tail_step}]]
    set tail_vss [list [expr {$xc - 2 * $tail_step}] [expr {$xc + 2 * $tail_step}]]
    set s8_top [expr {$s7_bottom - 0.47}]
    set s8_bottom [expr {$s8_top - $tail_w}]
    set s8_mid [expr {($s8_top + $s8_bottom) / 2}]
    set lane_e [expr {$s8_bottom - 0.275}]
    strip n $s8_bottom $tail_w [list [list c [lindex $tail_vss 0]] [list g [lindex $tail_gates 0] $tail_l] \
        [list c $xc] [list g [lindex $tail_gates 1] $tail_l] [list c [lindex $tail_vss 1]]]
    vwire li $xc [expr {($s7_top + $s7_bottom) / 2}] $s8_mid
    foreach x $tail_gates {
        vwire poly $x $s8_bottom [expr {$lane_e + 0.075}] $tail_l
    }
    rect poly [expr {[lindex $tail_gates 0] - $tail_l / 2}] [expr {$lane_e - 0.165}] \
        [expr {[lindex $tail_gates 1] + $tail_l / 2}] [expr {$lane_e + 0.165}]
    poly_pad $xc $lane_e v
    li_m1 $xc $lane_e
    hwire m1 $lane_e $sae_x $xc 0.14
    m1_m2 $sae_x $lane_e

    # vss rail
    set rail_c [expr {$lane_e - 0.45}]
    hwire m1 $rail_c 0 $width
    tap p [lindex $tail_vss 1] $rail_c
    foreach x $tail_vss {
        vwire li $x $s8_mid $rail_c
    }
    li_m1 [lindex $tail_vss 0] $rail_c
    m1_m3 $cell(array,vss_x) $rail_c

    # sae down the left in met2, ending at the tail
    vwire m2 $sae_x $lane_b $lane_e 0.14

    # Supplies in met3, vss from the write driver's centre strap
    set vss_x $cell(array,vss_x)
    set vdd_x $cell(array,vdd_x)
    lassign $cell(write,vss_via) via_x via_y
    m1_m3 $via_x $via_y
    hwire m3 $via_y $vss_x $via_x 0.34
    m1_m3 $vdd_x $y0
    vwire m3 $vss_x [expr {$via_y + 0.17}] $rail_c 0.34
    vwire m3 $vdd_x $y0 $rail_d 0.34

    # sn and snb down the column, stepping out round the pre_n pads
    set jog_top [expr {$lane_c + 0.51}]
    set jog_bottom [expr {$lane_c - 0.51}]
    li_detour $sn $s1_mid $rail_c 0.28 $jog_top $jog_bottom
    li_detour $snb $s2_mid $rail_c [expr {$width - 0.28}] $jog_top $jog_bottom

    set cell(sense,top) $y0
    foreach name {lane_a lane_b lane_c lane_d lane_e rail_c rail_d s1_mid} {
        set cell(sense,$name) [set $name]
    }
    set cell(sense,sn) $sn
    set cell(sense,snb) $snb
}

# One row of the output logic between two rails, the strip on the TOP rail's side of
# type TYPE (n under a vss rail, p under a vdd rail). GATES is a list of {x lane}
# with pad lane 1 to LANES; ITEMS_N and ITEMS_P are the strips' items without the
# gates. Returns the lane and strip heights, and leaves the bottom rail's height in
# the dict too.
proc logic_row {top type wn wp gates items_n items_p {lanes 3}} {
    global size cell
    set width $cell(bitcell,width)
    set w_a [expr {$type eq "n" ? $wn : $wp}]
    set w_b [expr {$type eq "n" ? $wp : $wn}]
    set a_top [expr {$top - 0.45}]
    set a_bottom [expr {$a_top - $w_a}]
    set lane1 [expr {$a_bottom - 0.32}]
    set lane2 [expr {$lanes > 1 ? $lane1 - 0.54 : $lane1}]
    set lane3 [expr {$lanes > 2 ? $lane2 - 0.5 : $lane2}]
    set b_top [expr {$lane3 - 0.32}]
    set b_bottom [expr {$b_top - $w_b}]
    set bottom [expr {$b_bottom - 0.45}]
    if {$type eq "n"} {
        set n_bottom $a_bottom
        set p_bottom $b_bottom
    } else {
        set n_bottom $b_bottom
        set p_bottom $a_bottom
    }

    set gate_items_n {}
    set gate_items_p {}
    foreach gate $gates {
        lassign $gate x lane
        lappend gate_items_n [list g $x $size(gate_nl)]
        lappend gate_items_p [list g $x $size(gate_pl)]
    }
    set sort {apply {{a b} {expr {[lindex $a 1] < [lindex $b 1] ? -1 : 1}}}}
    strip n $n_bottom $wn [lsort -command $sort [concat $items_n $gate_items_n]]
    strip p $p_bottom $wp [lsort -command $sort [concat $items_p $gate_items_p]]

    # Gates across the gap, changing length under their pads
    set l_a [expr {$type eq "n" ? $size(gate_nl) : $size(gate_pl)}]
    set l_b [expr {$type eq "n" ? $size(gate_pl) : $size(gate_nl)}]
    foreach gate $gates {
        lassign $gate x lane
        set pad_y [expr {$lane == 1 ? $lane1 : $lane == 2 ? $lane2 : $lane3}]
        vwire poly $x $a_bottom $pad_y $l_a
        vwire poly $x $pad_y $b_top $l_b
        poly_pad $x $pad_y v
    }

    # Well over the p strip, its edge in the gap
    if {$type eq "n"} {
        rect nwell -0.05 [expr {$bottom - 0.6}] [expr {$width + 0.05}] [expr {$b_top + 0.3}]
    } else {
        rect nwell -0.05 [expr {$a_bottom - 0.3}] [expr {$width + 0.05}] [expr {$top + 0.6}]
    }
    hwire m1 $bottom 0 $width

    dict create lane1 $lane1 lane2 $lane2 lane3 $lane3 bottom $bottom \
        a_mid [expr {($a_top + $a_bottom) / 2}] b_mid [expr {($b_top + $b_bottom) / 2}] \
        n_mid [expr {$n_bottom + $wn / 2}] p_mid [expr {$p_bottom + $wp / 2}]
}

# li1 from a contact column at X to the rail at Y, with a tap of TYPE there
proc to_rail {x from y {tap_type ""}} {
    vwire li $x $from $y
    if {$tap_type ne ""} {
        tap $tap_type $x $y
    } else {
        li_m1 $x $y
    }
}

# Output logic: the NAND2 and NAND3 output latch, set and reset straight from the
# sense nodes, then the dout buffer, one gate to a row. Signals between rows ride
# met2 tracks at the left, centre and right of the column, clear of the supply vias
# on the rails.
proc draw_sense_logic {} {
    global size cell
    set width $cell(bitcell,width)
    set xc [expr {$width / 2}]
    set left $cell(bitcell,bit_l)
    set right $cell(bitcell,bit_r)
    set sn $cell(sense,sn)
    set snb $cell(sense,snb)
    set vss_x $cell(array,vss_x)
    set vdd_x $cell(array,vdd_x)
    set rail $cell(sense,rail_c)
    set d 0.235
    set o 0.34

    # sn over to the left track in li1 just under the vss rail. The NAND2 row sits
    # 0.05 um lower than usual so the run clears its output contacts.
    set sn_y [expr {$rail - 0.34}]
    set sn_via [expr {$rail - 0.45}]
    vwire li $sn $rail $sn_y
    hwire li $sn_y [expr {$left - 0.085}] [expr {$sn + 0.085}] 0.17
    vwire li $left $sn_y $sn_via
    li_m2 $left $sn_via
    set top [expr {$rail - 0.05}]

    # Output latch rows: y | a | b | vss under y | a | vdd | b | y
    # The far contact sits 0.335 from b, so it lands on the row's supply tap.
    set xa [expr {$xc - 0.29}]
    set xb [expr {$xa + 0.48}]
    set y_x [expr {$xa - $o}]
    set vdd_mid [expr {$xa + 0.24}]
    set end_x [expr {$xb + 0.335}]
    set nand_n [list [list c $y_x] [list c $end_x]]
    set nand_p [list [list c $y_x] [list c $vdd_mid] [list c $end_x]]

    # Output latch, NAND2 for q
    set row [logic_row $top n $size(xlatch_q_wn) $size(xlatch_q_wp) [list [list $xa 2] [list $xb 1]] $nand_n $nand_p]
    dict with row {
        vwire li $y_x $a_mid $b_mid
        vwire li $snb $rail $lane1
        hwire li $lane1 [expr {$xb - 0.085}] [expr {$snb + 0.085}] 0.17
        li_m1 $xa $lane2
        hwire m1 $lane2 $xa $right 0.14
        m1_m2 $right $lane2
        set qb_top $lane2
        li_m1 $y_x $lane3
        hwire m1 $lane3 $y_x $xc 0.14
        m1_m2 $xc $lane3
        set q_top $lane3
        li_m1 $y_x $p_mid
        li_m1 $end_x $p_mid
        hwire m1 $p_mid $y_x $end_x 0.14
        to_rail $end_x $n_mid $rail
        to_rail $vdd_mid $p_mid $bottom n
        m1_m3 $vdd_x $bottom
        set top $bottom
    }

    # NAND3 for qb, sn on c and rst_n on b: vss | c | b | a | y under
    # vdd | c | y | b | vdd | a | y, its output on the right next to the qb track
    set xa3 [expr {$width - $xa}]
    set xb3 [expr {$xa3 - 0.48}]
    set xc3 [expr {$xb3 - 0.48}]
    set y3_x [expr {$xa3 + $o}]
    set vdd_a [expr {$xa3 - 0.24}]
    set y_mid [expr {$xb3 - 0.24}]
    set end3 [expr {$xc3 - $d}]
    set row [logic_row $top p $size(xlatch_qb_wn) $size(xlatch_qb_wp) \
        [list [list $xa3 2] [list $xb3 1] [list $xc3 2]] \
        [list [list c $y3_x] [list c $end3]] \
        [list [list c $y3_x] [list c $vdd_a] [list c $y_mid] [list c $end3]]]
    dict with row {
        vwire li $y3_x $a_mid $b_mid
        li_m1 $xa3 $lane2
        hwire m1 $lane2 $xc $xa3 0.14
        m1_m2 $xc $lane2
        vwire m2 $xc $q_top $lane2 0.14
        li_m1 $xc3 $lane2
        hwire m1 $lane2 $left $xc3
        m1_m2 $left $lane2
        vwire m2 $left $sn_via $lane2 0.14

        # The rst_n port keeps its place over the c gate and runs over to b.
        rect m1 [expr {$xc3 - 0.17}] [expr {$lane1 - 0.13}] [expr {$xc3 + 0.17}] [expr {$lane1 + 0.13}]
        li_m1 $xb3 $lane1
        hwire m1 $lane1 $xc3 $xb3 0.14
        set rst_n_y $lane1
        set rst_n_x $xc3
        li_m1 $y3_x $lane3
        hwire m1 $lane3 $y3_x $right
        m1_m2 $right $lane3
        li_m1 $y3_x $p_mid
        li_m1 $y_mid $p_mid
        hwire m1 $p_mid $y3_x $y_mid 0.14
        # vdd_a reaches the rail on the tap li1 of the row above.
        vwire li $vdd_a $p_mid $top
        to_rail $end3 $p_mid $top
        to_rail $end3 $n_mid $bottom p
        m1_m3 $vss_x $bottom
        set qb_bottom $lane3
        set top $bottom
    }
    vwire m2 $right $qb_top $qb_bottom 0.14

    # dout buffer
    set g $xc
    set row [logic_row $top n $size(xdout_wn) $size(xdout_wp) [list [list $g 1]] \
        [list [list c [expr {$g - $o}]] [list c [expr {$g + $d}]]] \
        [list [list c [expr {$g - $o}]] [list c [expr {$g + $d}]]]]
    dict with row {
        vwire li [expr {$g - $o}] $a_mid $b_mid
        li_m1 $g $lane1
        hwire m1 $lane1 $g $right 0.14
        m1_m2 $right $lane1
        vwire m2 $right $qb_bottom $lane1 0.14
        li_m1 [expr {$g - $o}] $lane3
        set dout_x [expr {$g - $o}]
        set dout_y $lane3
        to_rail [expr {$g + $d}] $a_mid $top
        to_rail [expr {$g + $d}] $b_mid $bottom n
        m1_m3 $vdd_x $bottom
        set top $bottom
    }

    vwire m3 $vss_x $cell(sense,rail_c) [expr {$top + 2.0}] 0.34
    vwire m3 $vdd_x $cell(sense,rail_d) $top 0.34

    set cell(sense,bottom) $top
    set cell(sense,rst_n) [list $rst_n_x $rst_n_y]
    set cell(sense,dout) [list $dout_x $dout_y]
}

proc sense_ports {} {
    global cell
    set width $cell(bitcell,width)
    set bl $cell(bitcell,bit_l)
    set blb $cell(bitcell,bit_r)
    set mid $cell(sense,s1_mid)
    port_label bl m2 [expr {$bl - 0.13}] [expr {$mid - 0.16}] [expr {$bl + 0.13}] [expr {$mid + 0.16}] 1
    port_label blb m2 [expr {$blb - 0.13}] [expr {$mid - 0.16}] [expr {$blb + 0.13}] [expr {$mid + 0.16}] 2
    set index 3
    foreach {name x y} [list sae 1.27 $cell(sense,lane_b) sa_iso 1.27 $cell(sense,lane_a) \
                            pre_n 1.27 $cell(sense,lane_c) \
                            rst_n {*}$cell(sense,rst_n) dout {*}$cell(sense,dout)] {
        port_label $name m1 [expr {$x - 0.13}] [expr {$y - 0.1}] [expr {$x + 0.13}] [expr {$y + 0.1}] $index
        incr index
    }
    port_label vdd m1 0 [expr {$cell(sense,bottom) - 0.13}] $width [expr {$cell(sense,bottom) + 0.13}] 8
    port_label vss m1 0 [expr {$cell(sense,rail_c) - 0.13}] $width [expr {$cell(sense,rail_c) + 0.13}] 9
}

# getcell puts a cell's bounding box at the box, so each block carries a fixed one
# that starts at its lowest point.
proc finish_block {name bottom} {
    global cell out_dir
    property FIXED_BBOX "0 [grid $bottom] [grid $cell(bitcell,width)] 0"
    set cell($name,bottom) $bottom
    gds write [file join $out_dir $name.gds]
}

proc place {name} {
    global cell
    box values 0um [grid $cell($name,bottom)] 0um [grid $cell($name,bottom)]
    getcell $name
    identify x$name
}

proc build {} {
    global cell out_dir

    new_cell ebers_bitcell
    draw_bitcell
    property FIXED_BBOX "0 0 [grid $cell(bitcell,width)] [grid $cell(bitcell,height)]"
    gds write [file join $out_dir ebers_bitcell.gds]
    puts [format "ebers_bitcell: %.3f x %.3f um" $cell(bitcell,width) $cell(bitcell,height)]

    set cell(array,vss_x) [expr {$cell(bitcell,width) / 2 - 0.4}]
    set cell(array,vdd_x) [expr {$cell(bitcell,width) / 2 + 0.4}]

    # The periphery blocks share the column's origin.
    new_cell ebers_write_driver
    draw_write_driver
    finish_block ebers_write_driver $cell(write,bottom)

    new_cell ebers_precharge
    draw_precharge
    finish_block ebers_precharge $cell(precharge,bottom)

    new_cell ebers_sense_amp
    draw_sense_core
    draw_sense_logic
    sense_ports
    finish_block ebers_sense_amp [expr {$cell(sense,bottom) - 0.6}]

    new_cell ebers_column
    draw_array
    place ebers_write_driver
    place ebers_precharge
    place ebers_sense_amp

    # vdd strap on down to the precharge and sense amplifier rails
    set vdd_x $cell(array,vdd_x)
    vwire m2 $vdd_x -0.2 [expr {$cell(sense,top) - 0.2}] 0.26
    square via1 $vdd_x $cell(write,vdd_y) 0.26
    square via1 $vdd_x $cell(sense,top) 0.26

    # Ports, each on a met1 patch over its block's own wire
    set xc [expr {$cell(bitcell,width) / 2}]
    foreach {name x y} [list pre_n $xc $cell(precharge,pad_y) \
                            din {*}$cell(write,din) \
                            we_en {*}$cell(write,we_en) \
                            sae 1.27 $cell(sense,lane_b) sa_iso 1.27 $cell(sense,lane_a) \
                            rst_n {*}$cell(sense,rst_n) dout {*}$cell(sense,dout)] {
        rect m1 [expr {$x - 0.17}] [expr {$y - 0.13}] [expr {$x + 0.17}] [expr {$y + 0.13}]
        port_label $name m1 [expr {$x - 0.17}] [expr {$y - 0.13}] [expr {$x + 0.17}] [expr {$y + 0.13}] \
            [expr {17 + [lsearch {pre_n din we_en sae sa_iso rst_n dout} $name]}]
        puts [format "port %s m1 at (%.3f, %.3f)" $name $x $y]
    }
    port_label vdd m2 [expr {$vdd_x - 0.15}] 0 [expr {$vdd_x + 0.15}] $cell(array,top) 24
    port_label vss m2 [expr {$cell(array,vss_x) - 0.15}] 0 [expr {$cell(array,vss_x) + 0.15}] $cell(array,top) 25
    gds write [file join $out_dir ebers_column.gds]
    puts [format "ebers_column: %.3f x %.3f um, periphery from 0 to %.3f um" $cell(bitcell,width) \
        [expr {$cell(array,top) - $cell(ebers_sense_amp,bottom)}] $cell(ebers_sense_amp,bottom)]
}

if {[catch build message]} {
    puts stderr "ebers_column.tcl: $message"
    exit 1
}
quit -noprompt
