* EBERS row decoder: 2+2 NAND predecode, row NAND3, inverter wordline drivers

* Pass-gate pair of one cell, as load on the dummy wordline
.subckt ebers_decoder_load wl vss
xpg_left  vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.133 as=0.067 pd=1.50 ps=0.75
xpg_right vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.133 as=0.067 pd=1.50 ps=0.75
.ends ebers_decoder_load

.subckt ebers_decoder addr_q0 addr_q1 addr_q2 addr_q3 wl_en
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl vdd vss

* address true and complement, sized for the drawn address buses
xa0_n addr_q0 a0_n vdd vss ebers_inv wn=0.84 wp=1.68
xa0_t a0_n    a0_t vdd vss ebers_inv wn=0.84 wp=1.68
xa1_n addr_q1 a1_n vdd vss ebers_inv wn=0.84 wp=1.68
xa1_t a1_n    a1_t vdd vss ebers_inv wn=0.84 wp=1.68
xa2_n addr_q2 a2_n vdd vss ebers_inv wn=0.84 wp=1.68
xa2_t a2_n    a2_t vdd vss ebers_inv wn=0.84 wp=1.68
xa3_n addr_q3 a3_n vdd vss ebers_inv wn=0.84 wp=1.68
xa3_t a3_n    a3_t vdd vss ebers_inv wn=0.84 wp=1.68

* low predecode, addr_q[1:0]
xlow_nand0 a1_n a0_n low_n0 vdd vss ebers_nand2
xlow_nand1 a1_n a0_t low_n1 vdd vss ebers_nand2
xlow_nand2 a1_t a0_n low_n2 vdd vss ebers_nand2
xlow_nand3 a1_t a0_t low_n3 vdd vss ebers_nand2
* each line feeds four row NAND3s over about 70 um of bus
xlow0 low_n0 low0 vdd vss ebers_inv wn=1.26 wp=2.52
xlow1 low_n1 low1 vdd vss ebers_inv wn=1.26 wp=2.52
xlow2 low_n2 low2 vdd vss ebers_inv wn=1.26 wp=2.52
xlow3 low_n3 low3 vdd vss ebers_inv wn=1.26 wp=2.52

* high predecode, addr_q[3:2]
xhigh_nand0 a3_n a2_n high_n0 vdd vss ebers_nand2
xhigh_nand1 a3_n a2_t high_n1 vdd vss ebers_nand2
xhigh_nand2 a3_t a2_n high_n2 vdd vss ebers_nand2
xhigh_nand3 a3_t a2_t high_n3 vdd vss ebers_nand2
xhigh0 high_n0 high0 vdd vss ebers_inv wn=1.26 wp=2.52
xhigh1 high_n1 high1 vdd vss ebers_inv wn=1.26 wp=2.52
xhigh2 high_n2 high2 vdd vss ebers_inv wn=1.26 wp=2.52
xhigh3 high_n3 high3 vdd vss ebers_inv wn=1.26 wp=2.52

* dummy predecode for wl_en
* six gates against four on the address path, so the enable always arrives
* after the new address and no row of the old address can pulse
xenable1 wl_en   enable1 vdd vss ebers_inv
xenable2 enable1 enable2 vdd vss ebers_inv
xenable3 enable2 vdd enable3 vdd vss ebers_nand2
xenable4 enable3 enable4 vdd vss ebers_inv wn=0.84 wp=1.68
xenable5 enable4 enable5 vdd vss ebers_inv wn=1.26 wp=2.52
* drives 17 row NAND3 inputs and about 15 fF of bus
xenable6 enable5 enable  vdd vss ebers_inv wn=3.0 wp=6.0

* rows
* row NAND3 then driver, 1.2/2.4 um for about 30 fF of wordline
* enable is the last input to arrive, so it takes the device next to the output
xrow_nand0  enable high0 low0 row_n0  vdd vss ebers_nand3
xrow_nand1  enable high0 low1 row_n1  vdd vss ebers_nand3
xrow_nand2  enable high0 low2 row_n2  vdd vss ebers_nand3
xrow_nand3  enable high0 low3 row_n3  vdd vss ebers_nand3
xrow_nand4  enable high1 low0 row_n4  vdd vss ebers_nand3
xrow_nand5  enable high1 low1 row_n5  vdd vss ebers_nand3
xrow_nand6  enable high1 low2 row_n6  vdd vss ebers_nand3
xrow_nand7  enable high1 low3 row_n7  vdd vss ebers_nand3
xrow_nand8  enable high2 low0 row_n8  vdd vss ebers_nand3
xrow_nand9  enable high2 low1 row_n9  vdd vss ebers_nand3
xrow_nand10 enable high2 low2 row_n10 vdd vss ebers_nand3
xrow_nand11 enable high2 low3 row_n11 vdd vss ebers_nand3
xrow_nand12 enable high3 low0 row_n12 vdd vss ebers_nand3
xrow_nand13 enable high3 low1 row_n13 vdd vss ebers_nand3
xrow_nand14 enable high3 low2 row_n14 vdd vss ebers_nand3
xrow_nand15 enable high3 low3 row_n15 vdd vss ebers_nand3
xdriver0  row_n0  wl0  vdd vss ebers_inv wn=1.2 wp=2.4
xdriver1  row_n1  wl1  vdd vss ebers_inv wn=1.2 wp=2.4
xdriver2  row_n2  wl2  vdd vss ebers_inv wn=1.2 wp=2.4
xdriver3  row_n3  wl3  vdd vss ebers_inv wn=1.2 wp=2.4
xdriver4  row_n4  wl4  vdd vss ebers_inv wn=1.2 wp=2.4
xdriver5  row_n5  wl5  vdd vss ebers_inv wn=1.2 wp=2.4
xdriver6  row_n6  wl6  vdd vss ebers_inv wn=1.2 wp=2.4
xdriver7  row_n7  wl7  vdd vss ebers_inv wn=1.2 wp=2.4
xdriver8  row_n8  wl8  vdd vss ebers_inv wn=1.2 wp=2.4
xdriver9  row_n9  wl9  vdd vss ebers_inv wn=1.2 wp=2.4
xdriver10 row_n10 wl10 vdd vss ebers_inv wn=1.2 wp=2.4
xdriver11 row_n11 wl11 vdd vss ebers_inv wn=1.2 wp=2.4
xdriver12 row_n12 wl12 vdd vss ebers_inv wn=1.2 wp=2.4
xdriver13 row_n13 wl13 vdd vss ebers_inv wn=1.2 wp=2.4
xdriver14 row_n14 wl14 vdd vss ebers_inv wn=1.2 wp=2.4
xdriver15 row_n15 wl15 vdd vss ebers_inv wn=1.2 wp=2.4

* dummy row, inputs tied active
* the driver is 17% weaker than a real row's, so rwl trails every wordline
* by some tens of ps and the replica can never fire or release early
xrow_dummy enable vdd vdd row_dummy_n vdd vss ebers_nand3
xdriver_dummy row_dummy_n rwl vdd vss ebers_inv wn=1.0 wp=2.0

* dummy wordline load, the pass gates of 16 cells
xload0  rwl vss ebers_decoder_load
xload1  rwl vss ebers_decoder_load
xload2  rwl vss ebers_decoder_load
xload3  rwl vss ebers_decoder_load
xload4  rwl vss ebers_decoder_load
xload5  rwl vss ebers_decoder_load
xload6  rwl vss ebers_decoder_load
xload7  rwl vss ebers_decoder_load
xload8  rwl vss ebers_decoder_load
xload9  rwl vss ebers_decoder_load
xload10 rwl vss ebers_decoder_load
xload11 rwl vss ebers_decoder_load
xload12 rwl vss ebers_decoder_load
xload13 rwl vss ebers_decoder_load
xload14 rwl vss ebers_decoder_load
xload15 rwl vss ebers_decoder_load

.ends ebers_decoder
