* EBERS periphery gates

* Widths come from the instance. Junctions are the drawn 0.29 um contacted
* diffusion, halved on the node shared inside a series stack.
* PMOS are drawn at 0.18 um. At 0.15 um an off pfet_01v8 leaks about 37 nA/um
* at ff, 85 C and 1.98 V, and 0.18 um cuts that 270 times for 15% less drive.

.subckt ebers_inv a y vdd vss wn=0.42 wp=0.84
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.18 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends ebers_inv

.subckt ebers_nand2 a b y vdd vss wn=0.84 wp=0.84
xna y a stack vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.15*wn} pd={2*wn+0.58} ps={wn+0.3}
xnb stack b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.15*wn} as={0.29*wn} pd={wn+0.3} ps={2*wn+0.58}
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.18 ad={0.15*wp} as={0.29*wp} pd={wp+0.3} ps={2*wp+0.58}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.18 ad={0.15*wp} as={0.29*wp} pd={wp+0.3} ps={2*wp+0.58}
.ends ebers_nand2

.subckt ebers_nand3 a b c y vdd vss wn=1.26 wp=0.84
xna y a stack1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.15*wn} pd={2*wn+0.58} ps={wn+0.3}
xnb stack1 b stack2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.15*wn} as={0.15*wn} pd={wn+0.3} ps={wn+0.3}
xnc stack2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.15*wn} as={0.29*wn} pd={wn+0.3} ps={2*wn+0.58}
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.18 ad={0.15*wp} as={0.29*wp} pd={wp+0.3} ps={2*wp+0.58}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.18 ad={0.15*wp} as={0.29*wp} pd={wp+0.3} ps={2*wp+0.58}
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.18 ad={0.15*wp} as={0.29*wp} pd={wp+0.3} ps={2*wp+0.58}
.ends ebers_nand3

.subckt ebers_nor2 a b y vdd vss wn=0.42 wp=1.68
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.15*wn} as={0.29*wn} pd={wn+0.3} ps={2*wn+0.58}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.15*wn} as={0.29*wn} pd={wn+0.3} ps={2*wn+0.58}
xpa stack a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.18 ad={0.15*wp} as={0.29*wp} pd={wp+0.3} ps={2*wp+0.58}
xpb y b stack vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.18 ad={0.29*wp} as={0.15*wp} pd={2*wp+0.58} ps={wp+0.3}
.ends ebers_nor2
