EBERS replica alone, extracted: rwl to rbl_done in run mode and low-voltage mode

.param lv_mode = 0
.param edge = 100p
.param release = 0.5n
.param wordline = 1n
.param finish = 3.5n

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* Inputs through 50 ohm and a kit buffer
* pre_n releases the precharge, then wl_en starts a read of word 0
vsource_pre_n source_pre_n 0 pwl(0 0 {release} 0 {release + edge} {vdd})
vsource_wl_en source_wl_en 0 pwl(0 0 {wordline} 0 {wordline + edge} {vdd})
vsource_lv_mode source_lv_mode 0 {lv_mode * vdd}
rsource_pre_n source_pre_n drive_pre_n 50
rsource_wl_en source_wl_en drive_wl_en 50
rsource_lv_mode source_lv_mode drive_lv_mode 50
xdrive_pre_n drive_pre_n 0 0 vbench vbench pre_n sky130_fd_sc_hd__buf_2
xdrive_wl_en drive_wl_en 0 0 vbench vbench wl_en sky130_fd_sc_hd__buf_2
xdrive_lv_mode drive_lv_mode 0 0 vbench vbench lv_mode sky130_fd_sc_hd__buf_2

* rwl from the decoder's own dummy row: its driver and its 16 pass-gate pairs
xdecoder 0 0 0 0 wl_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl vdd 0 ebers_decoder

xreplica rwl pre_n lv_mode rbl_done vdd 0 ebers_replica

* rbl_done into the control driver's sense-enable gate, read in progress,
* with the wire back to the driver
xdriver vdd vdd rbl_done 0 0 pre_n_unused sae sa_iso we_en vdd 0 ebers_control_driver
cwire_rbl_done rbl_done 0 11f

.options klu
.save v(rwl) v(rbl_done)
.tran 5p {finish}

.control
let half = @vdd[dc] / 2

* run mode
run
meas tran rwl_run when v(rwl)=$&half rise=1
meas tran done_run when v(rbl_done)=$&half rise=1 td=$&rwl_run
let run_ns = (done_run - rwl_run) * 1e9
set run_ns = "$&run_ns"

* low-voltage mode, with new measure names so that a missed crossing fails
alterparam lv_mode = 1
reset
run
meas tran rwl_lv when v(rwl)=$&half rise=1
meas tran done_lv when v(rbl_done)=$&half rise=1 td=$&rwl_lv

let replica_run_ns = $run_ns
let replica_lv_ns = (done_lv - rwl_lv) * 1e9
let stretch_ratio = replica_lv_ns / replica_run_ns
print replica_run_ns
print replica_lv_ns
print stretch_ratio
.endc

.end
