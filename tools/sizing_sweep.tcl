# Bit-cell sizing sweep: margins, read current, bit-line load and leakage of each variant

set usage "usage: tclsh tools/sizing_sweep.tcl ?-variants NAME,NAME? ?-samples N? ?-build DIR? ?-csv DIR?"

set build_dir build/sweep
set csv_dir doc/sweeps
set only {}
set samples 200

set tool sizing_sweep
source [file join [file dirname [info script]] sweep_common.tcl]
parse_options $argv {-variants only -samples samples -build build_dir -csv csv_dir}
set only [split $only ,]
if {![string is integer -strict $samples] || $samples < 2} {
    puts stderr "sizing_sweep: -samples needs at least 2\n$usage"
    exit 2
}

# Margin runs
set margin_vdd 1.45
set jobs 2
set target_sigmas 8.0
# A variant under the target by less than this is close enough to run at
# every corner beside the adopted one.
set close_sigmas 0.5
set corners {tt ss ff sf fs}
set temperatures {-40 85}

# Screening points, the worst corner and temperature known for each margin
set screen {butterfly {sf 85} write_margin {fs -40}}
set margin_figure {butterfly rsnm_mv write_margin margin_mv}
set margin_log {butterfly post.log write_margin run.log}

# Device figures, each as corner, supply and temperature
set read_points {{ss 1.62 -40} {tt 1.8 27}}
set load_point {tt 1.8 27}
set leakage_point {ff 1.98 85}

# Area estimate
# The strip runs along the cell height, so the widest device on each
# strip sets the cell width, and the gate lengths and contacts add up
# along its height. The pull-up gate is the pull-down gate continued
# into the well, so a longer pull-up makes that poly line longer on
# both strips. The fixed spans are diffusion-to-well spacing with the
# half spacings to the neighbours across, and four contacted diffusions
# (0.17 um contact and 0.06 um enclosure) with the gate-to-contact
# spacings along. They are estimates, good only for ranking.
set pull_up_width 0.42
set pull_down_length 0.15
set width_fixed 1.06
set height_fixed 1.6
set contacted_diffusion 0.29

# Variants as name, pull-down width, pass-gate width, pass-gate length,
# pull-up length, all in um
set variants {
    {first_cut     1.6  0.8  0.15 0.18}
    {pd110_pg55    1.1  0.55 0.15 0.18}
    {pd095_pg48    0.95 0.48 0.15 0.18}
    {pd084_pg42    0.84 0.42 0.15 0.18}
    {pu022         0.84 0.42 0.15 0.22}
    {pu026         0.84 0.42 0.15 0.26}
    {pu030         0.84 0.42 0.15 0.30}
    {pgl018        0.84 0.42 0.18 0.18}
    {pgl022        0.84 0.42 0.22 0.18}
    {pg046         0.84 0.46 0.15 0.18}
    {pg050         0.84 0.50 0.15 0.18}
    {pg055         0.84 0.55 0.15 0.18}
    {pg062         0.84 0.62 0.15 0.18}
    {pg046_pu022   0.84 0.46 0.15 0.22}
    {pg050_pgl018  0.84 0.50 0.18 0.18}
    {pg055_pgl018  0.84 0.55 0.18 0.18}
}

proc number {value} {
    format %.4g $value
}

# Variant cell
# Junctions follow the product cell: 0.29 um of contacted diffusion on
# each side, halved where two devices share it. Only the pull-up drain
# on the storage node is unshared.
proc cell_text {pull_down pass_gate pass_length pull_up_length} {
    set c $::contacted_diffusion
    set w $::pull_up_width
    set pd_area [number [expr {$pull_down * $c / 2}]]
    set pd_perimeter [number [expr {$pull_down + $c}]]
    set pg_area [number [expr {$pass_gate * $c / 2}]]
    set pg_perimeter [number [expr {$pass_gate + $c}]]
    set pu_drain_area [number [expr {$w * $c}]]
    set pu_drain_perimeter [number [expr {2 * ($w + $c)}]]
    set pu_source_area [number [expr {$w * $c / 2}]]
    set pu_source_perimeter [number [expr {$w + $c}]]
    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8
    set pd "w=$pull_down l=$::pull_down_length ad=$pd_area as=$pd_area pd=$pd_perimeter ps=$pd_perimeter"
    set pg "w=$pass_gate l=$pass_length ad=$pg_area as=$pg_area pd=$pg_perimeter ps=$pg_perimeter"
    set pu "w=$w l=$pull_up_length ad=$pu_drain_area as=$pu_source_area pd=$pu_drain_perimeter ps=$pu_source_perimeter"
    return "* EBERS 6T bit cell, sizing sweep variant

.subckt ebers_bitcell bl blb wl vdd vss
xpd_left  q  qb vss vss $nfet $pd
xpd_right qb q  vss vss $nfet $pd
xpg_left  bl  wl q  vss $nfet $pg
xpg_right blb wl qb vss $nfet $pg
xpu_left  q  qb vdd vdd $pfet $pu
xpu_right qb q  vdd vdd $pfet $pu
.ends ebers_bitcell
"
}

proc area_estimate {pull_down pass_gate pass_length pull_up_length} {
    set width [expr {max($pull_down, $pass_gate) + $::pull_up_width + $::width_fixed}]
    set gate [expr {max($::pull_down_length, $pull_up_length)}]
    set height [expr {2 * $pass_length + 2 * $gate + $::height_fixed}]
    return [expr {$width * $height}]
}

# Small decks
set decks(read_current) {* EBERS bit cell read current

xcell bl blb wl vdd 0 ebers_bitcell

* supply, wordline and precharged bit lines
vdd vdd 0 {vdd}
vwl wl_drive 0 {vdd}
rwl wl_drive wl 10
vbl bl_drive 0 {vdd}
rbl bl_drive bl 10
vblb blb_drive 0 {vdd}
rblb blb_drive blb 10

* q holds 0, so bl is the side that reads
.nodeset v(xcell.q)=0 v(xcell.qb)={vdd}
.save v(xcell.q) v(xcell.qb) i(vbl)

.control
op
let read_ua = -1e6 * i(vbl)
let q_mv = 1000 * v(xcell.q)
let qb_mv = 1000 * v(xcell.qb)
print read_ua q_mv qb_mv
.endc

.end
}

set decks(bitline_load) {* EBERS bit cell bit-line load

* one cell holding each value, wordline low
xcell_zero bl_zero blb wl vdd 0 ebers_bitcell
xcell_one bl_one blb wl vdd 0 ebers_bitcell

vdd vdd 0 {vdd}
vwl wl_drive 0 0
rwl wl_drive wl 50
vblb blb_drive 0 {vdd}
rblb blb_drive blb 10

* bl falls through the whole supply, as in a read
vbl_zero bl_zero_drive 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
rbl_zero bl_zero_drive bl_zero 10
vbl_one bl_one_drive 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
rbl_one bl_one_drive bl_one 10

.ic v(xcell_zero.q)=0 v(xcell_zero.qb)={vdd} v(xcell_one.q)={vdd} v(xcell_one.qb)=0
.save i(vbl_zero) i(vbl_one)
.tran 5p 3n

.control
run
let supply = @vdd[dc]
meas tran charge_zero integ i(vbl_zero) from=0.5n to=3n
meas tran charge_one integ i(vbl_one) from=0.5n to=3n
let load_zero_ff = 1e15 * abs(charge_zero) / supply
let load_one_ff = 1e15 * abs(charge_one) / supply
print load_zero_ff load_one_ff
.endc

.end
}

set decks(leakage) {* EBERS bit cell leakage

xcell bl blb wl vdd 0 ebers_bitcell

* holding data, wordline low, bit lines precharged
vdd vdd 0 {vdd}
vwl wl_drive 0 0
rwl wl_drive wl 50
vbl bl_drive 0 {vdd}
rbl bl_drive bl 10
vblb blb_drive 0 {vdd}
rblb blb_drive blb 10

.ic v(xcell.q)={vdd} v(xcell.qb)=0
.save v(xcell.q) v(xcell.qb) i(vdd) i(vbl) i(vblb)
.tran 1n 200n

.control
run
meas tran supply_current avg i(vdd) from=100n to=200n
meas tran bl_current avg i(vbl) from=100n to=200n
meas tran blb_current avg i(vblb) from=100n to=200n
meas tran q_end find v(xcell.q) at=200n
meas tran qb_end find v(xcell.qb) at=200n
let leakage_vdd_na = -1e9 * supply_current
let leakage_na = -1e9 * (supply_current + bl_current + blb_current)
let q_mv = 1000 * q_end
let qb_mv = 1000 * qb_end
print leakage_vdd_na leakage_na q_mv qb_mv
.endc

.end
}

# Device deck
# Each device type has one copy at |Vds| = 0.1 V for the threshold and
# one at |Vds| = VDD for the on-current, and the gates sweep from off to
# fully on. The terminals are driven directly, since a source resistance
# would move the bias that the figures are defined at.
proc devices_deck {pull_down pass_gate pass_length pull_up_length} {
    set w $::pull_up_width
    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8
    set l $::pull_down_length
    set pd_target [expr {100e-9 * $pull_down / $l}]
    set pg_target [expr {100e-9 * $pass_gate / $pass_length}]
    set pu_target [expr {100e-9 * $w / $pull_up_length}]
    return "* EBERS bit cell devices, threshold and on-current

* pull-down and pass gate
xpd_low drain_low gate_n 0 0 $nfet w=$pull_down l=$l
xpd_on drain_pd_on gate_n 0 0 $nfet w=$pull_down l=$l
xpg_low drain_pg_low gate_n 0 0 $nfet w=$pass_gate l=$pass_length
xpg_on drain_pg_on gate_n 0 0 $nfet w=$pass_gate l=$pass_length
vgn gate_n 0 0
vpd_low drain_low 0 0.1
vpd_on drain_pd_on 0 {vdd}
vpg_low drain_pg_low 0 0.1
vpg_on drain_pg_on 0 {vdd}

* pull-up
xpu_low drain_pu_low gate_p vdd vdd $pfet w=$w l=$pull_up_length
xpu_on drain_pu_on gate_p vdd vdd $pfet w=$w l=$pull_up_length
vdd vdd 0 {vdd}
vgp gate_p 0 {vdd}
vpu_low drain_pu_low 0 {vdd-0.1}
vpu_on drain_pu_on 0 0

.control
let supply = @vdd\[dc\]
let step = supply / 1000
let stop = supply + step / 2

dc vgn 0 \$&stop \$&step
let pd_low = -i(vpd_low)
let pg_low = -i(vpg_low)
meas dc pd_gate find v(gate_n) when pd_low=$pd_target cross=1
meas dc pg_gate find v(gate_n) when pg_low=$pg_target cross=1
let pull_down_vth_mv = 1000 * pd_gate
let pass_gate_vth_mv = 1000 * pg_gate
print pull_down_vth_mv pass_gate_vth_mv

dc vgp 0 \$&stop \$&step
let pu_low = i(vpu_low)
meas dc pu_gate find v(gate_p) when pu_low=$pu_target cross=1
let pull_up_vth_mv = 1000 * (supply - pu_gate)
print pull_up_vth_mv

* on-currents, every gate fully on
alter vgn \$&supply
alter vgp 0
op
let pull_down_ion_ua = -1e6 * i(vpd_on)
let pass_gate_ion_ua = -1e6 * i(vpg_on)
let pull_up_ion_ua = 1e6 * i(vpu_on)
print pull_down_ion_ua pass_gate_ion_ua pull_up_ion_ua
.endc

.end
"
}

# Mean over sigma of one margin at one corner and temperature
proc margin {dir bench corner temp} {
    set key [list $dir $bench $corner $temp]
    if {[info exists ::margins($key)]} {
        return $::margins($key)
    }
    set name [dict get $::margin_figure $bench]
    set figures [sample_figures $dir $bench $corner $temp [dict get $::margin_log $bench] \
        [list $name]]
    lassign [dict get $figures $name] mean sigma
    if {$sigma <= 0} {
        fail "$dir/${bench}_${corner}_$temp: the $::samples samples do not spread"
    }
    set result [dict create corner $corner temp $temp mean $mean sigma $sigma \
        sigmas [expr {$mean / $sigma}]]
    puts [format "  %s %s %s C: mean %.1f mV, sigma %.2f mV, %.2f sigma" \
        $bench $corner $temp $mean $sigma [expr {$mean / $sigma}]]
    set ::margins($key) $result
    return $result
}

# One figure set of a nominal run
proc nominal {dir bench corner vdd temp names} {
    set out $dir/${bench}_${corner}_$temp
    simulate $dir $bench $corner $vdd $temp 0 $out
    set folder [lindex [run_folders $out $bench 0] 0]
    set result [dict create]
    foreach name $names {
        dict set result $name [figure $folder/run.log $name]
    }
    return $result
}

proc worst {results} {
    lindex [lsort -real -index 1 [lmap result $results {
        list $result [dict get $result sigmas]
    }]] 0 0
}

# Variants
if {[llength $only] > 0} {
    set variants [lmap variant $variants {
        expr {[lindex $variant 0] in $only ? $variant : [continue]}
    }]
    if {[llength $variants] != [llength $only]} {
        fail "unknown variant in $only"
    }
}

file mkdir $build_dir
set records [dict create]
foreach variant $variants {
    lassign $variant name pull_down pass_gate pass_length pull_up_length
    set dir $build_dir/$name
    file mkdir $dir
    puts "$name: pull-down $pull_down, pass gate $pass_gate/$pass_length, pull-up $::pull_up_width/$pull_up_length"

    write_file $dir/ebers_bitcell.spice [cell_text $pull_down $pass_gate $pass_length $pull_up_length]
    foreach bench {read_current bitline_load leakage} {
        write_file $dir/$bench.sp $decks($bench)
    }
    write_file $dir/devices.sp [devices_deck $pull_down $pass_gate $pass_length $pull_up_length]
    write_config $dir {read_current bitline_load leakage devices}

    set record [dict create name $name pull_down $pull_down pass_gate $pass_gate \
        pass_length $pass_length pull_up_length $pull_up_length \
        area [area_estimate $pull_down $pass_gate $pass_length $pull_up_length] scope screen]
    foreach bench {butterfly write_margin} {
        lassign [dict get $screen $bench] corner temp
        dict set record $bench [margin $dir $bench $corner $temp]
    }

    # read current, bit-line load, leakage
    foreach point $read_points {
        lassign $point corner vdd temp
        set figures [nominal $dir read_current $corner $vdd $temp {read_ua q_mv qb_mv}]
        if {[dict get $figures q_mv] > 500 * $vdd || [dict get $figures qb_mv] < 500 * $vdd} {
            fail "$name: the cell does not hold 0 on q in the read current run at $corner"
        }
        dict set record read_$corner [dict get $figures read_ua]
    }
    lassign $load_point corner vdd temp
    set figures [nominal $dir bitline_load $corner $vdd $temp {load_zero_ff load_one_ff}]
    dict set record load [expr {max([dict get $figures load_zero_ff], [dict get $figures load_one_ff])}]
    lassign $leakage_point corner vdd temp
    set figures [nominal $dir leakage $corner $vdd $temp {leakage_na leakage_vdd_na q_mv qb_mv}]
    if {[dict get $figures q_mv] < 900 * $vdd || [dict get $figures qb_mv] > 100 * $vdd} {
        fail "$name: the cell loses its data in the leakage run"
    }
    dict set record leakage [dict get $figures leakage_na]

    dict set records $name $record
}

# Area ranking
# Equal estimates rank by pass-gate width and then length, which load the
# wordline and the bit line.
set ranked [lsort -command {apply {{a b} {
    foreach key {area pass_gate pass_length} {
        set difference [expr {[dict get $::records $a $key] - [dict get $::records $b $key]}]
        if {abs($difference) > 1e-9} {
            return [expr {$difference < 0 ? -1 : 1}]
        }
    }
    return 0
}}} [dict keys $records]]
set rank 0
foreach name $ranked {
    dict set records $name rank [incr rank]
}

proc weaker {record} {
    expr {min([dict get $record butterfly sigmas], [dict get $record write_margin sigmas])}
}

# Every corner and temperature
proc full_corners {name} {
    set dir $::build_dir/$name
    puts "$name: every corner and temperature"
    foreach bench {butterfly write_margin} {
        set results {}
        foreach corner $::corners {
            foreach temp $::temperatures {
                lappend results [margin $dir $bench $corner $temp]
            }
        }
        dict set ::records $name $bench [worst $results]
    }
    dict set ::records $name scope all
}

# The smallest variant that screens at the target and holds it at every
# corner is adopted. The next smaller one runs at every corner too when
# its screen comes within close_sigmas of the target.
set adopted ""
foreach name $ranked {
    if {[weaker [dict get $records $name]] < $target_sigmas} {
        continue
    }
    full_corners $name
    if {[weaker [dict get $records $name]] >= $target_sigmas} {
        set adopted $name
        break
    }
}
if {$adopted ne ""} {
    set position [lsearch $ranked $adopted]
    if {$position > 0} {
        set smaller [lindex $ranked [expr {$position - 1}]]
        if {[dict get $records $smaller scope] eq "screen"
                && [weaker [dict get $records $smaller]] >= $target_sigmas - $close_sigmas} {
            full_corners $smaller
        }
    }
}

# Sizing table
set command "make sizing-sweep"
if {[llength $argv] > 0} {
    set command "tclsh tools/sizing_sweep.tcl [join $argv]"
}
file mkdir $csv_dir
set lines [list "# made by $command" [join {
    variant pull_down_w_um pass_gate_w_um pass_gate_l_um pull_up_w_um pull_up_l_um
    area_estimate_um2 area_rank corners
    read_sigmas read_mean_mv read_sigma_mv read_corner read_temp_c
    write_sigmas write_mean_mv write_sigma_mv write_corner write_temp_c
    verdict read_current_ss_1v62_m40c_ua read_current_tt_1v8_27c_ua
    bitline_load_ff leakage_ff_1v98_85c_na
} ,]]
foreach name $ranked {
    set record [dict get $records $name]
    set row [list $name [dict get $record pull_down] [dict get $record pass_gate] \
        [dict get $record pass_length] $pull_up_width [dict get $record pull_up_length] \
        [format %.2f [dict get $record area]] [dict get $record rank]]
    lappend row [expr {[dict get $record scope] eq "all" ? "all" : "screen"}]
    foreach bench {butterfly write_margin} {
        set result [dict get $record $bench]
        lappend row [format %.2f [dict get $result sigmas]] [format %.1f [dict get $result mean]] \
            [format %.2f [dict get $result sigma]] [dict get $result corner] [dict get $result temp]
    }
    if {$name eq $adopted} {
        set verdict adopt
    } elseif {[weaker $record] >= $target_sigmas} {
        set verdict pass
    } else {
        set verdict miss
    }
    lappend row $verdict [format %.2f [dict get $record read_ss]] [format %.2f [dict get $record read_tt]] \
        [format %.3f [dict get $record load]] [format %.3f [dict get $record leakage]]
    lappend lines [join $row ,]
}
write_file $csv_dir/sizing.csv "[join $lines \n]\n"
puts [join $lines \n]

if {$adopted eq ""} {
    fail "no variant holds $target_sigmas sigma on both margins at every corner"
}

# Devices of the adopted cell, typical and at its worst margin points
set record [dict get $records $adopted]
set dir $build_dir/$adopted
set points [list {tt 1.8 27}]
foreach bench {butterfly write_margin} {
    set point [list [dict get $record $bench corner] $margin_vdd [dict get $record $bench temp]]
    if {$point ni $points} {
        lappend points $point
    }
}
set lines [list "# made by $command" \
    "variant,device,w_um,l_um,corner,vdd_v,temp_c,vth_mv,ion_ua"]
foreach point $points {
    lassign $point corner vdd temp
    set figures [nominal $dir devices $corner $vdd $temp {
        pull_down_vth_mv pass_gate_vth_mv pull_up_vth_mv
        pull_down_ion_ua pass_gate_ion_ua pull_up_ion_ua
    }]
    foreach device {pull_down pass_gate pull_up} \
            width [list [dict get $record pull_down] [dict get $record pass_gate] $pull_up_width] \
            length [list $pull_down_length [dict get $record pass_length] [dict get $record pull_up_length]] {
        lappend lines [join [list $adopted $device $width $length $corner $vdd $temp \
            [format %.1f [dict get $figures ${device}_vth_mv]] \
            [format %.1f [dict get $figures ${device}_ion_ua]]] ,]
    }
}
write_file $csv_dir/devices.csv "[join $lines \n]\n"
puts [join $lines \n]
