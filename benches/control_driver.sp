EBERS control drivers into the gates and wires of 16 columns

.param edge = 100p
.param write_end = 1n
.param done_rise = 3n
.param finish = 5n

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
* bit lines precharged, on their own source
vbit bit 0 {vdd}

* Controller side through 50 ohm and a kit buffer: a write ends, then a read's
* rbl_done arrives with read_in high.
vsource_we_en_in source_we_en_in 0 pwl(0 {vdd} {write_end} {vdd} {write_end + edge} 0)
vsource_rbl_done source_rbl_done 0 pwl(0 0 {done_rise} 0 {done_rise + edge} {vdd})
vsource_read_in source_read_in 0 {vdd}
vsource_pre_n_in source_pre_n_in 0 0
vsource_sa_iso_in source_sa_iso_in 0 0
rsource_we_en_in source_we_en_in drive_we_en_in 50
xdrive_we_en_in drive_we_en_in 0 0 vbench vbench we_en_in sky130_fd_sc_hd__buf_2
rsource_rbl_done source_rbl_done drive_rbl_done 50
xdrive_rbl_done drive_rbl_done 0 0 vbench vbench rbl_done sky130_fd_sc_hd__buf_2
rsource_read_in source_read_in drive_read_in 50
xdrive_read_in drive_read_in 0 0 vbench vbench read_in sky130_fd_sc_hd__buf_2
rsource_pre_n_in source_pre_n_in drive_pre_n_in 50
xdrive_pre_n_in drive_pre_n_in 0 0 vbench vbench pre_n_in sky130_fd_sc_hd__buf_2
rsource_sa_iso_in source_sa_iso_in drive_sa_iso_in 50
xdrive_sa_iso_in drive_sa_iso_in 0 0 vbench vbench sa_iso_in sky130_fd_sc_hd__buf_2

xdriver pre_n_in read_in rbl_done sa_iso_in we_en_in pre_n sae sa_iso we_en vdd 0 ebers_control_driver

* each output runs across the 16 columns, about 60 um of first metal
cwire_pre_n pre_n 0 12f
cwire_sae sae 0 12f
cwire_sa_iso sa_iso 0 12f
cwire_we_en we_en 0 12f

* column periphery, as in a read: rst_n high, din low
xprecharge0 bit bit pre_n vdd ebers_precharge
xprecharge1 bit bit pre_n vdd ebers_precharge
xprecharge2 bit bit pre_n vdd ebers_precharge
xprecharge3 bit bit pre_n vdd ebers_precharge
xprecharge4 bit bit pre_n vdd ebers_precharge
xprecharge5 bit bit pre_n vdd ebers_precharge
xprecharge6 bit bit pre_n vdd ebers_precharge
xprecharge7 bit bit pre_n vdd ebers_precharge
xprecharge8 bit bit pre_n vdd ebers_precharge
xprecharge9 bit bit pre_n vdd ebers_precharge
xprecharge10 bit bit pre_n vdd ebers_precharge
xprecharge11 bit bit pre_n vdd ebers_precharge
xprecharge12 bit bit pre_n vdd ebers_precharge
xprecharge13 bit bit pre_n vdd ebers_precharge
xprecharge14 bit bit pre_n vdd ebers_precharge
xprecharge15 bit bit pre_n vdd ebers_precharge
xwrite0 bit bit 0 we_en vdd 0 ebers_write_driver
xwrite1 bit bit 0 we_en vdd 0 ebers_write_driver
xwrite2 bit bit 0 we_en vdd 0 ebers_write_driver
xwrite3 bit bit 0 we_en vdd 0 ebers_write_driver
xwrite4 bit bit 0 we_en vdd 0 ebers_write_driver
xwrite5 bit bit 0 we_en vdd 0 ebers_write_driver
xwrite6 bit bit 0 we_en vdd 0 ebers_write_driver
xwrite7 bit bit 0 we_en vdd 0 ebers_write_driver
xwrite8 bit bit 0 we_en vdd 0 ebers_write_driver
xwrite9 bit bit 0 we_en vdd 0 ebers_write_driver
xwrite10 bit bit 0 we_en vdd 0 ebers_write_driver
xwrite11 bit bit 0 we_en vdd 0 ebers_write_driver
xwrite12 bit bit 0 we_en vdd 0 ebers_write_driver
xwrite13 bit bit 0 we_en vdd 0 ebers_write_driver
xwrite14 bit bit 0 we_en vdd 0 ebers_write_driver
xwrite15 bit bit 0 we_en vdd 0 ebers_write_driver
xsense0 bit bit sae sa_iso pre_n vdd dout0 vdd 0 ebers_sense_amp
xsense1 bit bit sae sa_iso pre_n vdd dout1 vdd 0 ebers_sense_amp
xsense2 bit bit sae sa_iso pre_n vdd dout2 vdd 0 ebers_sense_amp
xsense3 bit bit sae sa_iso pre_n vdd dout3 vdd 0 ebers_sense_amp
xsense4 bit bit sae sa_iso pre_n vdd dout4 vdd 0 ebers_sense_amp
xsense5 bit bit sae sa_iso pre_n vdd dout5 vdd 0 ebers_sense_amp
xsense6 bit bit sae sa_iso pre_n vdd dout6 vdd 0 ebers_sense_amp
xsense7 bit bit sae sa_iso pre_n vdd dout7 vdd 0 ebers_sense_amp
xsense8 bit bit sae sa_iso pre_n vdd dout8 vdd 0 ebers_sense_amp
xsense9 bit bit sae sa_iso pre_n vdd dout9 vdd 0 ebers_sense_amp
xsense10 bit bit sae sa_iso pre_n vdd dout10 vdd 0 ebers_sense_amp
xsense11 bit bit sae sa_iso pre_n vdd dout11 vdd 0 ebers_sense_amp
xsense12 bit bit sae sa_iso pre_n vdd dout12 vdd 0 ebers_sense_amp
xsense13 bit bit sae sa_iso pre_n vdd dout13 vdd 0 ebers_sense_amp
xsense14 bit bit sae sa_iso pre_n vdd dout14 vdd 0 ebers_sense_amp
xsense15 bit bit sae sa_iso pre_n vdd dout15 vdd 0 ebers_sense_amp

.options klu
.save v(we_en_in) v(we_en) v(pre_n) v(rbl_done) v(sae)
.tran 10p {finish}

.control
run
let half = @vdd[dc] / 2
let low = @vdd[dc] * 0.1
let high = @vdd[dc] * 0.9
meas tran release_start when v(we_en_in)=$&half fall=1
meas tran release_end when v(pre_n)=$&half fall=1
meas tran driver_off when v(we_en)=$&low fall=1
meas tran precharge_on when v(pre_n)=$&high fall=1
meas tran enable_start when v(rbl_done)=$&half rise=1
meas tran enable_end when v(sae)=$&half rise=1
let precharge_release_ns = (release_end - release_start) * 1e9
let precharge_gap_ns = (precharge_on - driver_off) * 1e9
let sense_enable_ns = (enable_end - enable_start) * 1e9
print sense_enable_ns
print precharge_release_ns
print precharge_gap_ns
.endc

.end
