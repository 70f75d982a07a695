* EBERS control drivers from the controller into 16 columns

.subckt ebers_control_driver pre_n_in read_in rbl_done sa_iso_in we_en_in pre_n sae sa_iso we_en vdd vss

* sense enable, rbl_done gated by the registered read
* Two stages into some 160 fF of tails, isolation and restore gates and
* wire. The NAND input adds about 5 fF
* to rbl_done, which the replica detector is sized to drive.
* The driver is skewed 4/12 for the rising edge. The drawn sense amplifiers
* add about 45 fF of wire over the estimate and the drawn fingers are 1 um
* wide, and 5/10 then took 0.30 ns at ss.
xsae_gate rbl_done read_in sae_n vdd vss ebers_nand2 wn=2.0 wp=2.0
xsae_drive sae_n sae vdd vss ebers_inv wn=4.0 wp=12.0

* isolation for writes, 32 pass devices
xiso1 sa_iso_in sa_iso_n vdd vss ebers_inv wn=0.84 wp=1.68
xiso2 sa_iso_n  sa_iso   vdd vss ebers_inv wn=1.5 wp=3.0

* write enable, 32 driver gates
xwe1 we_en_in we_en_n vdd vss ebers_inv wn=1.0 wp=2.0
xwe2 we_en_n  we_en   vdd vss ebers_inv wn=3.0 wp=6.0

* precharge, about 130 fF of pull-up gates
* held off until the write drivers have released, so precharge never
* fights a driver at the end of a write
xpre1 pre_n_in we_en pre_on vdd vss ebers_nor2 wn=0.84 wp=3.36
xpre2 pre_on   pre_n  vdd vss ebers_inv wn=3.0 wp=6.0

.ends ebers_control_driver
