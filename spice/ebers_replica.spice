* EBERS replica bit line and detector

* One replica cell: the pass gate and pull-down of a real cell, the pull-down
* held on so the cell reads 0 for good
.subckt ebers_replica_cell rbl rwl vdd vss
xpg rbl rwl zero vss sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.133 as=0.067 pd=1.50 ps=0.75
xpd zero vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.122 pd=1.13 ps=1.13
.ends ebers_replica_cell

.subckt ebers_replica rwl pre_n lv_mode rbl_done vdd vss

* precharge, as a real column
xpre rbl pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=1.29

* replica column
* three cells pull, against the 13 fF of drawn replica line, so the line
* and its detector fit 0.6 ns at ss and leave the sense-enable gate its share
* At 1.45 V the detector inverters take most of the replica delay, so the
* low-voltage load line stretches it by only about a fifth.
xpull0 rbl rwl vdd vss ebers_replica_cell
xpull1 rbl rwl vdd vss ebers_replica_cell
xpull2 rbl rwl vdd vss ebers_replica_cell
* the other 13 rows load the line like a real column
xidle3  rbl vss vdd vss ebers_replica_cell
xidle4  rbl vss vdd vss ebers_replica_cell
xidle5  rbl vss vdd vss ebers_replica_cell
xidle6  rbl vss vdd vss ebers_replica_cell
xidle7  rbl vss vdd vss ebers_replica_cell
xidle8  rbl vss vdd vss ebers_replica_cell
xidle9  rbl vss vdd vss ebers_replica_cell
xidle10 rbl vss vdd vss ebers_replica_cell
xidle11 rbl vss vdd vss ebers_replica_cell
xidle12 rbl vss vdd vss ebers_replica_cell
xidle13 rbl vss vdd vss ebers_replica_cell
xidle14 rbl vss vdd vss ebers_replica_cell
xidle15 rbl vss vdd vss ebers_replica_cell

* low-voltage load, a second replica line switched on by lv_mode
xlv_n lv_mode lv_mode_n vdd vss ebers_inv
xlv_pass_n rbl lv_mode   rbl_lv vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlv_pass_p rbl lv_mode_n rbl_lv vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre_lv rbl_lv pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=1.29
xload0  rbl_lv vss vdd vss ebers_replica_cell
xload1  rbl_lv vss vdd vss ebers_replica_cell
xload2  rbl_lv vss vdd vss ebers_replica_cell
xload3  rbl_lv vss vdd vss ebers_replica_cell
xload4  rbl_lv vss vdd vss ebers_replica_cell
xload5  rbl_lv vss vdd vss ebers_replica_cell
xload6  rbl_lv vss vdd vss ebers_replica_cell
xload7  rbl_lv vss vdd vss ebers_replica_cell
xload8  rbl_lv vss vdd vss ebers_replica_cell
xload9  rbl_lv vss vdd vss ebers_replica_cell
xload10 rbl_lv vss vdd vss ebers_replica_cell
xload11 rbl_lv vss vdd vss ebers_replica_cell
xload12 rbl_lv vss vdd vss ebers_replica_cell
xload13 rbl_lv vss vdd vss ebers_replica_cell
xload14 rbl_lv vss vdd vss ebers_replica_cell
xload15 rbl_lv vss vdd vss ebers_replica_cell

* detector
* A wide first pull-up restores detect_n fast once rbl trips, and each stage
* grows about twice into the sense-enable gate and the rbl_done wire.
xdetect rbl detect_n vdd vss ebers_inv wn=0.42 wp=1.26
xdetect_buffer detect_n detect vdd vss ebers_inv wn=0.84 wp=1.68
xdone detect rbl_done vdd vss ebers_inv wn=1.68 wp=3.36

.ends ebers_replica
