* EBERS column write driver

* A stored 1 has bl high, so din = 1 pulls blb and din = 0 pulls bl.

.subckt ebers_write_driver bl blb din we_en vdd vss

* data complement
xdin_n din din_n vdd vss ebers_inv wn=0.42 wp=0.84

* pull-down stacks, 1.2 um each so bl falls below 10% of VDD within 0.5 ns
xen_bl   bl   we_en mid_bl  vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.18 pd=2.98 ps=1.5
xdat_bl  mid_bl  din_n vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.18 as=0.35 pd=1.5 ps=2.98
xen_blb  blb  we_en mid_blb vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.18 pd=2.98 ps=1.5
xdat_blb mid_blb din   vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.18 as=0.35 pd=1.5 ps=2.98

.ends ebers_write_driver
