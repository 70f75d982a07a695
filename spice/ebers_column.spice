* EBERS column: 16 bit cells with precharge, write driver and sense amplifier

.subckt ebers_column wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n din we_en sae sa_iso rst_n dout vdd vss

* cells, row 0 nearest the periphery
xcell0  bl blb wl0  vdd vss ebers_bitcell
xcell1  bl blb wl1  vdd vss ebers_bitcell
xcell2  bl blb wl2  vdd vss ebers_bitcell
xcell3  bl blb wl3  vdd vss ebers_bitcell
xcell4  bl blb wl4  vdd vss ebers_bitcell
xcell5  bl blb wl5  vdd vss ebers_bitcell
xcell6  bl blb wl6  vdd vss ebers_bitcell
xcell7  bl blb wl7  vdd vss ebers_bitcell
xcell8  bl blb wl8  vdd vss ebers_bitcell
xcell9  bl blb wl9  vdd vss ebers_bitcell
xcell10 bl blb wl10 vdd vss ebers_bitcell
xcell11 bl blb wl11 vdd vss ebers_bitcell
xcell12 bl blb wl12 vdd vss ebers_bitcell
xcell13 bl blb wl13 vdd vss ebers_bitcell
xcell14 bl blb wl14 vdd vss ebers_bitcell
xcell15 bl blb wl15 vdd vss ebers_bitcell

* periphery
xprecharge bl blb pre_n vdd ebers_precharge
xwrite bl blb din we_en vdd vss ebers_write_driver
xsense bl blb sae sa_iso pre_n rst_n dout vdd vss ebers_sense_amp

.ends ebers_column
