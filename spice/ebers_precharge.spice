* EBERS bit-line precharge and equalize

.subckt ebers_precharge bl blb pre_n vdd

* precharge, 1.26 um restores the drawn 25 fF line from a write to within 10 mV
* of VDD in the 4.5 ns minimum low time at ss, where 0.84 um left 18 mV
xpre_bl  bl  pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xpre_blb blb pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1

* equalize, smaller since it only shares charge
xeq bl pre_n blb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends ebers_precharge
