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
set size(xlatch_q_wn) 0.84
set size(xlatch_q_wp) 0.42
set size(xlatch_qb_wn) 0.84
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

# Generated devices
# Every periphery transistor is a kit device from the generator, with li1 only on
# its contacts. Gates run vertically and a width runs up the column.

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

# Sense amplifier core, in rows from the precharge down: the write and sense isolation
# pairs, the restore enables, the restore pair, the tail, then the latch NMOS over the
# latch PMOS. sn and snb run down in met2 on mirrored tracks. The sense pair and the
# enables share one sae lane between them, and the tail's gate reaches it in poly.
proc draw_sense_core {} {
    global size cell pad_gap finger
    set width $cell(bitcell,width)
    set bl $cell(bitcell,bit_l)
    set blb $cell(bitcell,bit_r)
    set xc [expr {$width / 2}]
    set sn_x 0.84
    set snb_x [expr {$width - $sn_x}]
    set vss_x $bl
    set vdd_x $blb
    set w_restore $size(xrestore_sn_w)
    if {$size(xrestore_snb_w) != $w_restore} {
        error "the restore pair needs xrestore_sn and xrestore_snb of one width"
    }

    # vdd rail and well tap under the precharge
    set y0 [expr {$cell(precharge,bottom) - 0.25}]
    hwire m1 $y0 0 $width
    tap n 0.6 $y0

    # Write isolation iso_bl | sa_iso | sn and snb | sa_iso | iso_blb, gates up on sa_iso
    set iso_w $size(xiso_w)
    set iso_l $size(xiso_l)
    set iso_reach [reach $iso_l]
    set gate_a [expr {$sn_x - $iso_reach}]
    set gate_b [expr {$snb_x + $iso_reach}]
    set w_top [expr {$y0 - 0.5 - $pad_gap(p)}]
    set w_mid [expr {$w_top - $iso_w / 2}]
    set w_bot [expr {$w_top - $iso_w}]
    fet p xiso_bl_write $gate_a $w_mid $iso_w $iso_l 1 top
    fet p xiso_blb_write $gate_b $w_mid $iso_w $iso_l 1 top
    set lane_a [expr {$w_top + $pad_gap(p)}]
    hwire li $lane_a [expr {$gate_a - 0.165}] [expr {$gate_b + 0.165}] 0.17
    li_m1 $xc $lane_a
    li_m2 $sn_x $w_mid
    li_m2 $snb_x $w_mid

    # Sense isolation iso_bl | sae | bl and blb | sae | iso_blb, gates down on sae
    set s_top [expr {$w_bot - 0.48}]
    set s_mid [expr {$s_top - $iso_w / 2}]
    set s_bot [expr {$s_top - $iso_w}]
    fet p xiso_bl_sense $gate_a $s_mid $iso_w $iso_l 1 bottom
    fet p xiso_blb_sense $gate_b $s_mid $iso_w $iso_l 1 bottom
    foreach x [list [expr {$gate_a - $iso_reach}] [expr {$gate_b + $iso_reach}]] {
        vwire li $x $w_mid $s_mid
    }
    foreach x [list $sn_x $snb_x] line [list $bl $blb] {
        li_m1 $x $s_mid
        hwire m1 $s_mid $x $line
        m1_m2 $line $s_mid
        vwire m2 $line $s_mid 0 0.26
    }
    set lane_b [expr {$s_bot - $pad_gap(p)}]
    hwire li $lane_b [expr {$gate_a - 0.165}] [expr {$gate_b + 0.165}] 0.17
    li_m1 $xc $lane_b

    # Restore enables pch_sn | sae | vdd and vdd | sae | pch_snb, their gate contacts
    # shared with the sense pair's on the sae lane
    set en_w $size(xrestore_en_w)
    set en_l $size(xrestore_en_l)
    set en_reach [reach $en_l]
    set e_top [expr {$lane_b - $pad_gap(p)}]
    set e_mid [expr {$e_top - $en_w / 2}]
    set e_bot [expr {$e_top - $en_w}]
    fet p xrestore_en_sn $gate_a $e_mid $en_w $en_l 1 top
    fet p xrestore_en_snb $gate_b $e_mid $en_w $en_l 1 top

    # Enable vdd on an li1 bar under the enables, over to the vdd strap in met1
    set bar_y [expr {$e_bot - 0.275}]
    foreach x [list [expr {$gate_a + $en_reach}] [expr {$gate_b - $en_reach}]] {
        vwire li $x $e_mid $bar_y
    }
    hwire li $bar_y [expr {$gate_a + $en_reach - 0.085}] [expr {$gate_b - $en_reach + 0.085}] 0.17
    li_m1 $xc $bar_y
    hwire m1 $bar_y $xc $vdd_x
    m1_m3 $vdd_x $bar_y

    # Restore pair sn | pre_n | pch_sn and pch_snb | pre_n | snb, gates down on pre_n.
    # Two devices, so no diffusion joins sn and snb; each pch meets its own enable in
    # li1 at the outer end.
    set l $size(xrestore_l)
    set r_top [expr {$e_bot - 0.55}]
    set r_mid [expr {$r_top - $w_restore / 2}]
    set r_bot [expr {$r_top - $w_restore}]
    fet p xrestore_sn $gate_a $r_mid $w_restore $l 1 bottom
    fet p xrestore_snb $gate_b $r_mid $w_restore $l 1 bottom
    foreach x [list [expr {$gate_a - [reach $l]}] [expr {$gate_b + [reach $l]}]] {
        vwire li $x $e_mid $r_mid
    }
    li_m2 $sn_x $r_mid
    li_m2 $snb_x $r_mid

    # pre_n down from the precharge between the sense node tracks
    set pre_y [expr {$r_bot - $pad_gap(p)}]
    hwire li $pre_y [expr {$gate_a - 0.165}] [expr {$gate_b + 0.165}] 0.17
    li_m2 $xc $pre_y
    m1_m2 $xc $cell(precharge,pad_y)
    vwire m2 $xc $cell(precharge,pad_y) $pre_y 0.14

    # Well over the PMOS rows
    rect nwell -0.05 [expr {$r_bot - 0.5}] [expr {$width + 0.05}] [expr {$y0 + 0.4}]

    # Tail at the left. A gate contact of its own would crowd the pre_n pads above it,
    # so a poly strap down the middle, clear of every device and both lanes, brings sae
    # from the sense pair's pad to its gate just over its diffusion. 0.6 um under the
    # pre_n lane keeps the strap 0.21 um off those pads.
    set tail_w $size(xtail_w)
    set tail_l $size(xtail_l)
    set tail_gate [expr {$bl + [reach $tail_l]}]
    set t_top [expr {$pre_y - 0.6}]
    set t_mid [expr {$t_top - $tail_w / 2}]
    set t_bot [expr {$t_top - $tail_w}]
    device nfet_01v8 xtail $tail_gate $t_mid w $tail_w l $tail_l nf 1 topc 0 botc 0 \
        viasrc 0 viadrn 0 viagate 0
    set strap_y [expr {$t_top + 0.15}]
    rect poly [expr {$gate_a + 0.165}] [expr {$lane_b - 0.075}] [expr {$xc + 0.075}] [expr {$lane_b + 0.075}]
    rect poly [expr {$xc - 0.075}] [expr {$strap_y - 0.075}] [expr {$xc + 0.075}] $lane_b
    rect poly [expr {$tail_gate - $tail_l / 2}] [expr {$strap_y - 0.075}] $xc [expr {$strap_y + 0.075}]

    # Tail vss on a substrate tap, tail over to the latch in met1
    set tail_x [expr {$tail_gate + [reach $tail_l]}]
    set vss_y [expr {$t_bot - 0.45}]
    vwire li $bl $t_mid $vss_y
    tap p $bl $vss_y
    m1_m3 $vss_x $vss_y
    set tail_y [expr {$t_bot + 0.2}]
    li_m1 $tail_x $tail_y
    hwire m1 $tail_y $tail_x $xc

    # Latch NMOS sn | snb | tail | sn | snb, l = 0.3 with gate contacts both ways
    set ln_w $size(xlatch_n_w)
    set ln_l $size(xlatch_n_l)
    set ln_pitch [expr {$ln_l + 0.29}]
    set n_top [expr {$vss_y - 0.465}]
    set n_mid [expr {$n_top - $ln_w / 2}]
    set n_bot [expr {$n_top - $ln_w}]
    fet n xlatch_n $xc $n_mid $ln_w $ln_l 2 both
    set n_sn [expr {$xc - $ln_pitch}]
    set n_snb [expr {$xc + $ln_pitch}]
    set n_gate_sn [expr {$xc + $ln_pitch / 2}]
    set n_via [expr {$n_top - 0.2}]
    vwire m1 $xc $tail_y $n_via 0.26
    li_m1 $xc $n_via
    li_m2 $n_sn $n_mid
    li_m2 $n_snb $n_mid

    # Latch PMOS sn | snb | vdd | sn | snb, gates joined to the NMOS across the well edge
    set lp_w $size(xlatch_p_w)
    set lp_l $size(xlatch_p_l)
    set p_top [expr {$n_bot - 1.0}]
    set p_mid [expr {$p_top - $lp_w / 2}]
    set p_bot [expr {$p_top - $lp_w}]
    fet p xlatch_p $xc $p_mid $lp_w $lp_l 2 both
    set p_sn [expr {$xc - $finger}]
    set p_snb [expr {$xc + $finger}]
    set p_gate_snb [expr {$xc - $finger / 2}]
    set p_gate_sn [expr {$xc + $finger / 2}]
    rect poly [expr {$p_gate_snb - $lp_l / 2}] [expr {$p_top + 0.12}] [expr {$p_gate_snb + $lp_l / 2}] [expr {$n_bot - 0.3}]
    rect poly [expr {$n_gate_sn - 0.165}] [expr {$p_top + 0.3}] [expr {$p_gate_sn + 0.165}] [expr {$n_bot - 0.3}]
    set p_pad_top [expr {$p_top + $pad_gap(p)}]
    set p_pad_bot [expr {$p_bot - $pad_gap(p)}]
    vwire li $p_gate_sn $p_pad_top [expr {$n_bot - $pad_gap(n)}]
    hwire li $p_pad_top [expr {$p_sn - 0.085}] $p_gate_sn 0.17
    vwire li $p_sn $p_mid $p_pad_top
    hwire li $p_pad_bot $p_gate_snb [expr {$p_snb + 0.085}] 0.17
    vwire li $p_snb $p_mid $p_pad_bot
    li_m2 $p_sn $p_mid
    li_m2 $p_snb $p_mid
    li_m1 $xc $p_mid

    # vdd rail under the latch
    set rail_d [expr {$p_bot - 0.8}]
    hwire m1 $rail_d 0 $width
    tap n 0.6 $rail_d
    vwire m1 $xc $p_mid $rail_d 0.26
    m1_m3 $vdd_x $rail_d
    rect nwell -0.05 [expr {$rail_d - 0.35}] [expr {$width + 0.05}] [expr {$p_top + 0.3}]

    # sn and snb tracks
    foreach track [list $sn_x $snb_x] {
        vwire m2 $track $w_mid $rail_d 0.14
    }

    # Supplies in met3, vss from the write driver's centre strap
    lassign $cell(write,vss_via) via_x via_y
    m1_m3 $via_x $via_y
    hwire m3 $via_y [expr {$vss_x - 0.17}] $via_x 0.34
    vwire m3 $vss_x [expr {$via_y + 0.17}] $rail_d 0.34
    m1_m3 $cell(array,vdd_x) $y0
    hwire m3 $y0 $cell(array,vdd_x) [expr {$vdd_x + 0.17}] 0.34
    vwire m3 $vdd_x [expr {$y0 + 0.17}] [expr {$rail_d - 0.17}] 0.34

    set cell(sense,top) $y0
    set cell(sense,lane_c) $pre_y
    foreach name {lane_a lane_b rail_d s_mid sn_x snb_x} {
        set cell(sense,$name) [set $name]
    }
}

# Turn a placed device upside down about its own centre, so its alternating gate
# contacts swap sides
proc flip {name} {
    select cell $name
    upsidedown
    select clear
}

# Output logic under the latch: the NAND2 over the NAND3, then the dout buffer.
# Gate lines run straight from each NMOS to its PMOS, in poly where the generator's
# contacts face away. sn and snb land on the two NMOS inputs either side of the
# vss strap between the gates, so both tracks end at about the same height.
proc draw_sense_logic {} {
    global size cell finger
    set width $cell(bitcell,width)
    set xc [expr {$width / 2}]
    set top $cell(sense,rail_d)
    set sn_x $cell(sense,sn_x)
    set snb_x $cell(sense,snb_x)
    set vss_x $cell(bitcell,bit_l)
    set vdd_x $cell(bitcell,bit_r)
    set nl $size(gate_nl)
    set pl $size(gate_pl)

    # NAND2 for q: vdd | snb | q | qb | vdd over vss | snb | stack | qb | q
    set x2 [expr {$vdd_x - $finger}]
    set b2 [expr {$x2 - $finger / 2}]
    set a2 [expr {$x2 + $finger / 2}]
    set left2 [expr {$x2 - $finger}]
    set wp $size(xlatch_q_wp)
    set wn $size(xlatch_q_wn)
    set p2_top [expr {$top - 0.55}]
    set p2_mid [expr {$p2_top - $wp / 2}]
    set p2_bot [expr {$p2_top - $wp}]
    fet p xlatch_q_p $x2 $p2_mid $wp $pl 2 both
    flip xlatch_q_p
    set n2_top [expr {$p2_bot - 0.94}]
    set n2_mid [expr {$n2_top - $wn / 2}]
    set n2_bot [expr {$n2_top - $wn}]
    fet n xlatch_q_n $x2 $n2_mid $wn $nl 2 both
    rect poly [expr {$b2 - $nl / 2}] [expr {$n2_top + 0.1}] [expr {$b2 + $nl / 2}] [expr {$p2_bot - 0.1}]
    set a_top [expr {$p2_bot - 0.32}]
    set a_bot [expr {$n2_top + 0.275}]
    rect poly [expr {$a2 - 0.165}] [expr {$a_bot}] [expr {$a2 + 0.165}] $a_top
    vwire li $a2 $a_bot $a_top
    foreach x [list $left2 $vdd_x] {
        li_m1 $x $p2_mid
        vwire m1 $x $p2_mid $top 0.14
    }
    set q_x [expr {$x2 + 0.08}]
    li_m1 $x2 $p2_mid
    vwire m1 $q_x $p2_mid $n2_mid 0.14
    hwire m1 $n2_mid $q_x $vdd_x
    li_m1 $vdd_x $n2_mid

    # qb on to the NAND2's a gate, met2 down the right edge
    set qb_y $a_top
    hwire li $qb_y [expr {$a2 - 0.085}] [expr {$vdd_x + 0.085}] 0.17
    li_m2 $vdd_x $qb_y

    # snb on the NAND2's stack input, its track moved over the gate line
    set b_y [expr {$n2_bot - 0.275}]
    set snb_via [expr {$b2 + 0.16}]
    hwire m2 $top [expr {$b2 - 0.07}] [expr {$snb_x + 0.07}] 0.14
    vwire m2 $b2 $top $b_y 0.14
    hwire li $b_y $b2 [expr {$snb_via + 0.085}] 0.17
    li_m2 $snb_via $b_y
    hwire m2 $b_y $b2 $snb_via 0.14

    # NAND3 for qb: vss | sn | stack | rst_n | stack | q | qb over vdd | sn | qb | rst_n | vdd | q | qb
    set x3 $xc
    set c3 [expr {$x3 - $finger}]
    set b3 $x3
    set a3 [expr {$x3 + $finger}]
    set wn3 $size(xlatch_qb_wn)
    set wp3 $size(xlatch_qb_wp)
    set n3_top [expr {$n2_bot - 1.09}]
    set n3_mid [expr {$n3_top - $wn3 / 2}]
    set n3_bot [expr {$n3_top - $wn3}]
    fet n xlatch_qb_n $x3 $n3_mid $wn3 $nl 3 both
    flip xlatch_qb_n
    set in_y [expr {$n3_top + 0.275}]
    set n3_vss [expr {$x3 - 1.5 * $finger}]
    set n3_y [expr {$x3 + 1.5 * $finger}]

    # q from the NAND2 output down the right to the NAND3's a gate
    vwire li $vdd_x $n2_mid $in_y
    hwire li $in_y [expr {$a3 - 0.165}] [expr {$vdd_x + 0.085}] 0.17

    # sn on the NAND3's bottom input
    set sn_via [expr {$c3 + 0.16}]
    vwire m2 $sn_x $top $in_y 0.14
    hwire li $in_y $c3 [expr {$sn_via + 0.085}] 0.17
    li_m2 $sn_via $in_y
    hwire m2 $in_y $sn_x $sn_via 0.14

    # vss strap between the gates with its substrate tap
    set strap_y [expr {$in_y + 0.47}]
    set n2_vss [expr {$x2 - $finger}]
    li_m1 $n2_vss $n2_mid
    vwire m1 $n2_vss $n2_mid $strap_y 0.14
    li_m1 $n3_vss $n3_mid
    vwire m1 $n3_vss $n3_mid $strap_y 0.14
    hwire m1 $strap_y [expr {$vss_x - 0.17}] [expr {$n2_vss + 0.07}] 0.34
    tap p $vss_x $strap_y
    m1_m3 $vss_x $strap_y

    # NAND3 PMOS, the rst_n gates joined between the rows and sn and q carried in poly
    set p3_top [expr {$n3_bot - 0.935}]
    set p3_mid [expr {$p3_top - $wp3 / 2}]
    set p3_bot [expr {$p3_top - $wp3}]
    fet p xlatch_qb_p $x3 $p3_mid $wp3 $pl 3 both
    foreach x [list $c3 $a3] {
        rect poly [expr {$x - $nl / 2}] [expr {$p3_top + 0.1}] [expr {$x + $nl / 2}] [expr {$n3_bot - 0.1}]
    }
    set rst_y [expr {$n3_bot - 0.275}]
    set pad_p3 [expr {$p3_top + 0.32}]
    rect poly [expr {$b3 - 0.165}] $pad_p3 [expr {$b3 + 0.165}] $rst_y
    vwire li $b3 $pad_p3 $rst_y
    set rst_x 0.60
    hwire li $rst_y [expr {$rst_x - 0.085}] $b3 0.17
    li_m1 $rst_x $rst_y

    # qb from both NAND3 outputs, then met2 up to the NAND2 and down to the buffer
    vwire li $n3_y $n3_mid $p3_mid
    set p3_y [expr {$x3 - $finger / 2}]
    li_m1 $p3_y $p3_mid
    vwire m1 $p3_y $p3_mid $pad_p3 0.14
    hwire m1 $pad_p3 $p3_y $n3_y
    li_m2 $n3_y $pad_p3
    hwire m2 $pad_p3 $n3_y $vdd_x 0.32

    # vdd rail under the NAND3
    set rail_e [expr {$p3_bot - 0.75}]
    foreach x [list [expr {$x3 - 1.5 * $finger}] [expr {$x3 + $finger / 2}]] {
        li_m1 $x $p3_mid
        vwire m1 $x $p3_mid $rail_e 0.14
    }
    hwire m1 $rail_e 0 $width 0.34
    tap n 0.40 $rail_e
    m1_m3 $xc $rail_e

    # dout buffer, PMOS over NMOS with their gates joined between them
    set g 1.15
    set pi_w $size(xdout_wp)
    set ni_w $size(xdout_wn)
    set pi_top [expr {$rail_e - 0.45}]
    set pi_mid [expr {$pi_top - $pi_w / 2}]
    set pi_bot [expr {$pi_top - $pi_w}]
    fet p xdout_p $g $pi_mid $pi_w $pl 1 bottom
    set ni_top [expr {$pi_bot - 0.935}]
    set ni_mid [expr {$ni_top - $ni_w / 2}]
    set ni_bot [expr {$ni_top - $ni_w}]
    fet n xdout_n $g $ni_mid $ni_w $nl 1 top
    set in_top [expr {$pi_bot - 0.32}]
    set in_bot [expr {$ni_top + 0.275}]
    rect poly [expr {$g - 0.165}] $in_bot [expr {$g + 0.165}] $in_top
    vwire li $g $in_bot $in_top
    set buf_y [expr {($in_top + $in_bot) / 2}]
    hwire li $buf_y $g [expr {$vdd_x + 0.085}] 0.17
    li_m2 $vdd_x $buf_y
    vwire m2 $vdd_x $qb_y $buf_y 0.14

    # dout across in met1, vdd up to the rail
    set pi_out [expr {$g - [reach $pl]}]
    set ni_out [expr {$g - [reach $nl]}]
    li_m1 $pi_out $pi_mid
    li_m1 $ni_out $ni_mid
    rect m1 [expr {$ni_out - 0.07}] $ni_mid [expr {$ni_out + 0.07}] $pi_mid
    set pi_vdd [expr {$g + [reach $pl]}]
    vwire li $pi_vdd $pi_mid [expr {$rail_e + 0.085}]
    square mcon $pi_vdd $rail_e 0.17

    # vss rail at the bottom
    set ni_vss [expr {$g + [reach $nl]}]
    set rail_f [expr {$ni_bot - 0.45}]
    vwire li $ni_vss $ni_mid $rail_f
    hwire m1 $rail_f 0 $width
    tap p $ni_vss $rail_f
    m1_m3 $vss_x $rail_f

    # Wells, and the supply straps on down in met3
    rect nwell -0.05 [expr {$p2_bot - 0.45}] [expr {$width + 0.05}] $top
    rect nwell -0.05 [expr {$pi_bot - 0.45}] [expr {$width + 0.05}] [expr {$p3_top + 0.4}]
    vwire m3 $vss_x $cell(sense,rail_d) [expr {$rail_f - 0.17}] 0.34
    hwire m3 $top [expr {$xc - 0.17}] $vdd_x 0.34
    vwire m3 $xc [expr {$top + 0.17}] [expr {$rail_e - 0.17}] 0.34

    set cell(sense,bottom) $rail_f
    set cell(sense,rst_n) [list $rst_x $rst_y]
    set cell(sense,dout) [list $ni_out $ni_mid]
}

proc sense_ports {} {
    global cell
    set width $cell(bitcell,width)
    set bl $cell(bitcell,bit_l)
    set blb $cell(bitcell,bit_r)
    set mid $cell(sense,s_mid)
    port_label bl m2 [expr {$bl - 0.13}] [expr {$mid - 0.16}] [expr {$bl + 0.13}] [expr {$mid + 0.16}] 1
    port_label blb m2 [expr {$blb - 0.13}] [expr {$mid - 0.16}] [expr {$blb + 0.13}] [expr {$mid + 0.16}] 2
    set index 3
    foreach {name x y} [list sae 1.27 $cell(sense,lane_b) sa_iso 1.27 $cell(sense,lane_a) \
                            pre_n 1.27 $cell(sense,lane_c) \
                            rst_n {*}$cell(sense,rst_n) dout {*}$cell(sense,dout)] {
        port_label $name m1 [expr {$x - 0.13}] [expr {$y - 0.1}] [expr {$x + 0.13}] [expr {$y + 0.1}] $index
        incr index
    }
    port_label vdd m1 0 [expr {$cell(sense,rail_d) - 0.13}] $width [expr {$cell(sense,rail_d) + 0.13}] 8
    port_label vss m1 0 [expr {$cell(sense,bottom) - 0.13}] $width [expr {$cell(sense,bottom) + 0.13}] 9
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
