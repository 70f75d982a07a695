* EBERS 6T bit cell

* Both pull-downs sit on one active strip, on the same side of the n-well edge, with the
* pull-ups on a second strip inside the well. A well or implant mask shift then moves the
* two pull-downs together instead of skewing left against right.
* Junctions are the drawn 0.29 um contacted diffusion, halved where two devices
* of the cell share it. The bit-line contact is the cell's own, since rows mirror
* about the supply rails.
* Sizes are the smallest that the sizing sweep (make sizing-sweep) found with 8 sigma
* of read and write margin at 1.45 V at their worst corner and temperature.

.subckt ebers_bitcell bl blb wl vdd vss

* pull-down strip
* 0.84 um, the strip widens here, a cell ratio of 1.8 against the pass gate
xpd_left  q  qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.122 pd=1.13 ps=1.13
xpd_right qb q  vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.122 pd=1.13 ps=1.13

* pass gates, same strip
* 0.46 um, the narrowest that writes at 8 sigma at fs, 85 C
xpg_left  bl  wl q  vss sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.133 as=0.067 pd=1.50 ps=0.75
xpg_right blb wl qb vss sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.133 as=0.067 pd=1.50 ps=0.75

* pull-up strip, in the well
* minimum width, weaker than the pass gate so the cell writes
* 0.18 um long, since the off pull-up at 0.15 um leaks 3.7 nA at ff, 85 C
xpu_left  q  qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.06 pd=1.42 ps=0.71
xpu_right qb q  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.06 pd=1.42 ps=0.71

.ends ebers_bitcell
