* EBERS bit-line precharge and equalize

.subckt ebers_precharge bl blb pre_n vdd

* precharge, 0.84 um restores a 25 fF line in well under 1 ns at ss
xpre_bl  bl  pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.12 pd=2.26 ps=1.13
xpre_blb blb pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.12 pd=2.26 ps=1.13

* equalize, smaller since it only shares charge
xeq bl pre_n blb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends ebers_precharge
