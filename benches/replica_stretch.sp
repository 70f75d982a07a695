* EBERS replica delay in run mode and low-voltage mode, and their ratio

.param lv_mode = 0
.param edge = 100p
.param enable_start = 2n
.param enable_end = 10n
.param finish = 12n

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* wl_en and lv_mode through 50 ohm and a kit buffer
vwl_en source_wl_en 0 pwl(0 0 {enable_start} 0 {enable_start + edge} {vdd}
+ {enable_end} {vdd} {enable_end + edge} 0)
vlv_mode source_lv_mode 0 {lv_mode * vdd}
rwl_en source_wl_en drive_wl_en 50
rlv_mode source_lv_mode drive_lv_mode 50
xdrive_wl_en drive_wl_en 0 0 vbench vbench wl_en sky130_fd_sc_hd__buf_2
xdrive_lv_mode drive_lv_mode 0 0 vbench vbench lv_mode sky130_fd_sc_hd__buf_2

* decoder, word 0 selected
xdecoder 0 0 0 0 wl_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl vdd 0 ebers_decoder
xrow_load0  wl0 0 ebers_decoder_load
xrow_load1  wl0 0 ebers_decoder_load
xrow_load2  wl0 0 ebers_decoder_load
xrow_load3  wl0 0 ebers_decoder_load
xrow_load4  wl0 0 ebers_decoder_load
xrow_load5  wl0 0 ebers_decoder_load
xrow_load6  wl0 0 ebers_decoder_load
xrow_load7  wl0 0 ebers_decoder_load
xrow_load8  wl0 0 ebers_decoder_load
xrow_load9  wl0 0 ebers_decoder_load
xrow_load10 wl0 0 ebers_decoder_load
xrow_load11 wl0 0 ebers_decoder_load
xrow_load12 wl0 0 ebers_decoder_load
xrow_load13 wl0 0 ebers_decoder_load
xrow_load14 wl0 0 ebers_decoder_load
xrow_load15 wl0 0 ebers_decoder_load
cwire_wl0 wl0 0 6f

xreplica rwl pre_n lv_mode rbl_done vdd 0 ebers_replica

* controller cells on rwl and rbl_done
xpre_n_control wl_en rwl 0 0 vdd vdd pre_n_control sky130_fd_sc_hd__or2_1
xwe_en_control wl_en rwl 0 0 0 vdd vdd we_en_control sky130_fd_sc_hd__o21a_1
xdone_flop rbl_done 0 vdd 0 0 vdd vdd done_t sky130_fd_sc_hd__dfrtp_1
cwire_rbl_done rbl_done 0 5f

* column controls, read in progress
xdriver pre_n_control vdd rbl_done 0 we_en_control pre_n sae sa_iso we_en vdd 0 ebers_control_driver
cwire_pre_n  pre_n  0 7f
cwire_sae    sae    0 7f
cwire_sa_iso sa_iso 0 7f
cwire_we_en  we_en  0 7f

* the 16 columns' precharge and sense amplifiers on pre_n, sae and sa_iso
* Their bit lines sit at VDD, since only the gate load matters here.
xprecharge0  vdd vdd pre_n vdd ebers_precharge
xprecharge1  vdd vdd pre_n vdd ebers_precharge
xprecharge2  vdd vdd pre_n vdd ebers_precharge
xprecharge3  vdd vdd pre_n vdd ebers_precharge
xprecharge4  vdd vdd pre_n vdd ebers_precharge
xprecharge5  vdd vdd pre_n vdd ebers_precharge
xprecharge6  vdd vdd pre_n vdd ebers_precharge
xprecharge7  vdd vdd pre_n vdd ebers_precharge
xprecharge8  vdd vdd pre_n vdd ebers_precharge
xprecharge9  vdd vdd pre_n vdd ebers_precharge
xprecharge10 vdd vdd pre_n vdd ebers_precharge
xprecharge11 vdd vdd pre_n vdd ebers_precharge
xprecharge12 vdd vdd pre_n vdd ebers_precharge
xprecharge13 vdd vdd pre_n vdd ebers_precharge
xprecharge14 vdd vdd pre_n vdd ebers_precharge
xprecharge15 vdd vdd pre_n vdd ebers_precharge
xsense0  vdd vdd sae sa_iso pre_n vdd dout0  vdd 0 ebers_sense_amp
xsense1  vdd vdd sae sa_iso pre_n vdd dout1  vdd 0 ebers_sense_amp
xsense2  vdd vdd sae sa_iso pre_n vdd dout2  vdd 0 ebers_sense_amp
xsense3  vdd vdd sae sa_iso pre_n vdd dout3  vdd 0 ebers_sense_amp
xsense4  vdd vdd sae sa_iso pre_n vdd dout4  vdd 0 ebers_sense_amp
xsense5  vdd vdd sae sa_iso pre_n vdd dout5  vdd 0 ebers_sense_amp
xsense6  vdd vdd sae sa_iso pre_n vdd dout6  vdd 0 ebers_sense_amp
xsense7  vdd vdd sae sa_iso pre_n vdd dout7  vdd 0 ebers_sense_amp
xsense8  vdd vdd sae sa_iso pre_n vdd dout8  vdd 0 ebers_sense_amp
xsense9  vdd vdd sae sa_iso pre_n vdd dout9  vdd 0 ebers_sense_amp
xsense10 vdd vdd sae sa_iso pre_n vdd dout10 vdd 0 ebers_sense_amp
xsense11 vdd vdd sae sa_iso pre_n vdd dout11 vdd 0 ebers_sense_amp
xsense12 vdd vdd sae sa_iso pre_n vdd dout12 vdd 0 ebers_sense_amp
xsense13 vdd vdd sae sa_iso pre_n vdd dout13 vdd 0 ebers_sense_amp
xsense14 vdd vdd sae sa_iso pre_n vdd dout14 vdd 0 ebers_sense_amp
xsense15 vdd vdd sae sa_iso pre_n vdd dout15 vdd 0 ebers_sense_amp

.options klu
.save v(rwl) v(rbl_done)
.tran 10p {finish}

.control
set lv_modes = ( 0 1 )
foreach mode $lv_modes
  alterparam lv_mode = $mode
  reset
  run
  let half = @vdd[dc] / 2
  meas tran rwl_time when v(rwl)=$&half rise=1
  meas tran done_time when v(rbl_done)=$&half rise=1 td=$&rwl_time
  let delay = (done_time - rwl_time) * 1e9
  set delay_$mode = "$&delay"
end

let replica_run_ns = $delay_0
let replica_lv_ns = $delay_1
let stretch_ratio = replica_lv_ns / replica_run_ns
print replica_run_ns
print replica_lv_ns
print stretch_ratio
.endc

.end
