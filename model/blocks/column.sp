EBERS block run: sense enable and output, rbl_done to sae to dout in 16 columns

* Word 0 holds the inverse of word 15, and word 15 is read right after word 0,
* so every output switches. The replica, on a dummy row that rises with the
* wordline, drives rbl_done as it does in the macro.
.param first = 2n
.param second = 7n
.param open = 2n
.param edge = 100p

vmacro vdd 0 {vdd}
vbench vbench 0 {vdd}

* reset for the first nanosecond, then precharge off for each read
vsource_rst_n source_rst_n 0 pwl(0 0 1n 0 {1n + edge} {vdd})
rsource_rst_n source_rst_n drive_rst_n 50
xdrive_rst_n drive_rst_n 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_2
vsource_pre source_pre 0 pwl(0 0 {first - 0.1n} 0 {first} {vdd} {first + open + 0.2n} {vdd} {first + open + 0.3n} 0
+ {second - 0.1n} 0 {second} {vdd} {second + open + 0.2n} {vdd} {second + open + 0.3n} 0)
rsource_pre source_pre pre_n_control 50

* wordlines 0 and 15, each through a row driver as the decoder's
vsource_row0 source_row0 0 pwl(0 {vdd} {first} {vdd} {first + edge} 0 {first + open} 0 {first + open + edge} {vdd})
xrow_gate0 source_row0 row_n0 vdd 0 ebers_inv
xrow_drive0 row_n0 row_on0 vdd 0 ebers_inv wn=0.42 wp=0.84
xrow0 row_on0 wl0 vdd 0 ebers_inv wn=1.2 wp=2.4
vsource_row15 source_row15 0 pwl(0 {vdd} {second} {vdd} {second + edge} 0 {second + open} 0 {second + open + edge} {vdd})
xrow_gate15 source_row15 row_n15 vdd 0 ebers_inv
xrow_drive15 row_n15 row_on15 vdd 0 ebers_inv wn=0.42 wp=0.84
xrow15 row_on15 wl15 vdd 0 ebers_inv wn=1.2 wp=2.4

* rbl_done from the replica, on a dummy row driven with the wordlines
vsource_dummy source_dummy 0 pwl(0 {vdd} {first} {vdd} {first + edge} 0 {first + open} 0 {first + open + edge} {vdd}
+ {second} {vdd} {second + edge} 0 {second + open} 0 {second + open + edge} {vdd})
xdummy_gate source_dummy dummy_n vdd 0 ebers_inv
xdummy_drive dummy_n dummy_on vdd 0 ebers_inv wn=0.42 wp=0.84
xdummy dummy_on rwl vdd 0 ebers_inv wn=1.0 wp=2.0
xdummy_load0  rwl 0 ebers_decoder_load
xdummy_load1  rwl 0 ebers_decoder_load
xdummy_load2  rwl 0 ebers_decoder_load
xdummy_load3  rwl 0 ebers_decoder_load
xdummy_load4  rwl 0 ebers_decoder_load
xdummy_load5  rwl 0 ebers_decoder_load
xdummy_load6  rwl 0 ebers_decoder_load
xdummy_load7  rwl 0 ebers_decoder_load
xdummy_load8  rwl 0 ebers_decoder_load
xdummy_load9  rwl 0 ebers_decoder_load
xdummy_load10 rwl 0 ebers_decoder_load
xdummy_load11 rwl 0 ebers_decoder_load
xdummy_load12 rwl 0 ebers_decoder_load
xdummy_load13 rwl 0 ebers_decoder_load
xdummy_load14 rwl 0 ebers_decoder_load
xdummy_load15 rwl 0 ebers_decoder_load
cwire_rwl rwl 0 16f
vlv_mode lv_mode 0 {lv_mode * vdd}
xreplica rwl pre_n lv_mode rbl_done vdd 0 ebers_replica
xdone_flop rbl_done vdd vdd 0 0 vdd vdd done_t sky130_fd_sc_hd__dfrtp_1
cwire_rbl_done rbl_done 0 11f

* control driver, a read
xdriver pre_n_control vdd rbl_done 0 0 pre_n sae sa_iso we_en vdd 0 ebers_control_driver
cwire_pre_n  pre_n  0 12f
cwire_sae    sae    0 12f
cwire_sa_iso sa_iso 0 12f
cwire_we_en  we_en  0 12f
cwire_rst_n  rst_n  0 12f

* next stage: 16 drawn columns, each dout into a flop and 10 fF
xcolumn0 wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl15
+ pre_n 0 we_en sae sa_iso rst_n dout0 vdd 0 ebers_column
xload0 0 dout0 0 0 vbench vbench load_q0 sky130_fd_sc_hd__dfxtp_1
cwire_dout0 dout0 0 10f
xcolumn1 wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl15
+ pre_n 0 we_en sae sa_iso rst_n dout1 vdd 0 ebers_column
xload1 0 dout1 0 0 vbench vbench load_q1 sky130_fd_sc_hd__dfxtp_1
cwire_dout1 dout1 0 10f
xcolumn2 wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl15
+ pre_n 0 we_en sae sa_iso rst_n dout2 vdd 0 ebers_column
xload2 0 dout2 0 0 vbench vbench load_q2 sky130_fd_sc_hd__dfxtp_1
cwire_dout2 dout2 0 10f
xcolumn3 wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl15
+ pre_n 0 we_en sae sa_iso rst_n dout3 vdd 0 ebers_column
xload3 0 dout3 0 0 vbench vbench load_q3 sky130_fd_sc_hd__dfxtp_1
cwire_dout3 dout3 0 10f
xcolumn4 wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl15
+ pre_n 0 we_en sae sa_iso rst_n dout4 vdd 0 ebers_column
xload4 0 dout4 0 0 vbench vbench load_q4 sky130_fd_sc_hd__dfxtp_1
cwire_dout4 dout4 0 10f
xcolumn5 wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl15
+ pre_n 0 we_en sae sa_iso rst_n dout5 vdd 0 ebers_column
xload5 0 dout5 0 0 vbench vbench load_q5 sky130_fd_sc_hd__dfxtp_1
cwire_dout5 dout5 0 10f
xcolumn6 wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl15
+ pre_n 0 we_en sae sa_iso rst_n dout6 vdd 0 ebers_column
xload6 0 dout6 0 0 vbench vbench load_q6 sky130_fd_sc_hd__dfxtp_1
cwire_dout6 dout6 0 10f
xcolumn7 wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl15
+ pre_n 0 we_en sae sa_iso rst_n dout7 vdd 0 ebers_column
xload7 0 dout7 0 0 vbench vbench load_q7 sky130_fd_sc_hd__dfxtp_1
cwire_dout7 dout7 0 10f
xcolumn8 wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl15
+ pre_n 0 we_en sae sa_iso rst_n dout8 vdd 0 ebers_column
xload8 0 dout8 0 0 vbench vbench load_q8 sky130_fd_sc_hd__dfxtp_1
cwire_dout8 dout8 0 10f
xcolumn9 wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl15
+ pre_n 0 we_en sae sa_iso rst_n dout9 vdd 0 ebers_column
xload9 0 dout9 0 0 vbench vbench load_q9 sky130_fd_sc_hd__dfxtp_1
cwire_dout9 dout9 0 10f
xcolumn10 wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl15
+ pre_n 0 we_en sae sa_iso rst_n dout10 vdd 0 ebers_column
xload10 0 dout10 0 0 vbench vbench load_q10 sky130_fd_sc_hd__dfxtp_1
cwire_dout10 dout10 0 10f
xcolumn11 wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl15
+ pre_n 0 we_en sae sa_iso rst_n dout11 vdd 0 ebers_column
xload11 0 dout11 0 0 vbench vbench load_q11 sky130_fd_sc_hd__dfxtp_1
cwire_dout11 dout11 0 10f
xcolumn12 wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl15
+ pre_n 0 we_en sae sa_iso rst_n dout12 vdd 0 ebers_column
xload12 0 dout12 0 0 vbench vbench load_q12 sky130_fd_sc_hd__dfxtp_1
cwire_dout12 dout12 0 10f
xcolumn13 wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl15
+ pre_n 0 we_en sae sa_iso rst_n dout13 vdd 0 ebers_column
xload13 0 dout13 0 0 vbench vbench load_q13 sky130_fd_sc_hd__dfxtp_1
cwire_dout13 dout13 0 10f
xcolumn14 wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl15
+ pre_n 0 we_en sae sa_iso rst_n dout14 vdd 0 ebers_column
xload14 0 dout14 0 0 vbench vbench load_q14 sky130_fd_sc_hd__dfxtp_1
cwire_dout14 dout14 0 10f
xcolumn15 wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl15
+ pre_n 0 we_en sae sa_iso rst_n dout15 vdd 0 ebers_column
xload15 0 dout15 0 0 vbench vbench load_q15 sky130_fd_sc_hd__dfxtp_1
cwire_dout15 dout15 0 10f

* word 15 holds 0x5555 and word 0 its inverse, a stored 1 has q high
.ic v(xcolumn0.xcell15_q)={vdd} v(xcolumn0.xcell15_qb)=0 v(xcolumn0.xcell0_q)=0 v(xcolumn0.xcell0_qb)={vdd}
.ic v(xcolumn1.xcell15_q)=0 v(xcolumn1.xcell15_qb)={vdd} v(xcolumn1.xcell0_q)={vdd} v(xcolumn1.xcell0_qb)=0
.ic v(xcolumn2.xcell15_q)={vdd} v(xcolumn2.xcell15_qb)=0 v(xcolumn2.xcell0_q)=0 v(xcolumn2.xcell0_qb)={vdd}
.ic v(xcolumn3.xcell15_q)=0 v(xcolumn3.xcell15_qb)={vdd} v(xcolumn3.xcell0_q)={vdd} v(xcolumn3.xcell0_qb)=0
.ic v(xcolumn4.xcell15_q)={vdd} v(xcolumn4.xcell15_qb)=0 v(xcolumn4.xcell0_q)=0 v(xcolumn4.xcell0_qb)={vdd}
.ic v(xcolumn5.xcell15_q)=0 v(xcolumn5.xcell15_qb)={vdd} v(xcolumn5.xcell0_q)={vdd} v(xcolumn5.xcell0_qb)=0
.ic v(xcolumn6.xcell15_q)={vdd} v(xcolumn6.xcell15_qb)=0 v(xcolumn6.xcell0_q)=0 v(xcolumn6.xcell0_qb)={vdd}
.ic v(xcolumn7.xcell15_q)=0 v(xcolumn7.xcell15_qb)={vdd} v(xcolumn7.xcell0_q)={vdd} v(xcolumn7.xcell0_qb)=0
.ic v(xcolumn8.xcell15_q)={vdd} v(xcolumn8.xcell15_qb)=0 v(xcolumn8.xcell0_q)=0 v(xcolumn8.xcell0_qb)={vdd}
.ic v(xcolumn9.xcell15_q)=0 v(xcolumn9.xcell15_qb)={vdd} v(xcolumn9.xcell0_q)={vdd} v(xcolumn9.xcell0_qb)=0
.ic v(xcolumn10.xcell15_q)={vdd} v(xcolumn10.xcell15_qb)=0 v(xcolumn10.xcell0_q)=0 v(xcolumn10.xcell0_qb)={vdd}
.ic v(xcolumn11.xcell15_q)=0 v(xcolumn11.xcell15_qb)={vdd} v(xcolumn11.xcell0_q)={vdd} v(xcolumn11.xcell0_qb)=0
.ic v(xcolumn12.xcell15_q)={vdd} v(xcolumn12.xcell15_qb)=0 v(xcolumn12.xcell0_q)=0 v(xcolumn12.xcell0_qb)={vdd}
.ic v(xcolumn13.xcell15_q)=0 v(xcolumn13.xcell15_qb)={vdd} v(xcolumn13.xcell0_q)={vdd} v(xcolumn13.xcell0_qb)=0
.ic v(xcolumn14.xcell15_q)={vdd} v(xcolumn14.xcell15_qb)=0 v(xcolumn14.xcell0_q)=0 v(xcolumn14.xcell0_qb)={vdd}
.ic v(xcolumn15.xcell15_q)=0 v(xcolumn15.xcell15_qb)={vdd} v(xcolumn15.xcell0_q)={vdd} v(xcolumn15.xcell0_qb)=0

.options klu
.tran 10p {second + open + 2n}

.control
save v(xcolumn0.xsense_sn) v(xcolumn0.xsense_snb) v(xcolumn1.xsense_sn) v(xcolumn1.xsense_snb) v(xcolumn2.xsense_sn) v(xcolumn2.xsense_snb) v(xcolumn3.xsense_sn) v(xcolumn3.xsense_snb) v(xcolumn4.xsense_sn) v(xcolumn4.xsense_snb) v(xcolumn5.xsense_sn) v(xcolumn5.xsense_snb) v(xcolumn6.xsense_sn) v(xcolumn6.xsense_snb) v(xcolumn7.xsense_sn) v(xcolumn7.xsense_snb) v(xcolumn8.xsense_sn) v(xcolumn8.xsense_snb) v(xcolumn9.xsense_sn) v(xcolumn9.xsense_snb) v(xcolumn10.xsense_sn) v(xcolumn10.xsense_snb) v(xcolumn11.xsense_sn) v(xcolumn11.xsense_snb) v(xcolumn12.xsense_sn) v(xcolumn12.xsense_snb) v(xcolumn13.xsense_sn) v(xcolumn13.xsense_snb) v(xcolumn14.xsense_sn) v(xcolumn14.xsense_snb) v(xcolumn15.xsense_sn) v(xcolumn15.xsense_snb)
+ v(vdd) v(wl15) v(rbl_done) v(sae) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
run
meas tran supply find v(vdd) at=0.5n
let half = supply / 2
let lead_in = 6.5n
meas tran wordline_time when v(wl15)=$&half rise=1 td=$&lead_in
meas tran done_time when v(rbl_done)=$&half rise=1 td=$&lead_in
meas tran sense_time when v(sae)=$&half rise=1 td=$&lead_in
* each output must switch, or its crossing would keep the last bit's time
let latest = 0
let switched = 0
let before = sense_time - 0.1n
let after = sense_time + 2n
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran level_before find v(dout$bit) at=$&before
  meas tran level_after find v(dout$bit) at=$&after
  let switched = switched + (abs(level_after - level_before) gt half)
  meas tran output_time when v(dout$bit)=$&half cross=1 td=$&sense_time
  if output_time gt latest
    let latest = output_time
  end
end
echo "outputs_switched = $&switched"
* split at the latch inputs as sae crosses a fifth of the supply, least of 16,
* each with the sign of the word read
let fifth = supply / 5
meas tran sense_start when v(sae)=$&fifth rise=1 td=$&lead_in
compose word_bits values 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0
let isolation_split = supply
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran node find v(xcolumn{$bit}.xsense_sn) at=$&sense_start
  meas tran node_b find v(xcolumn{$bit}.xsense_snb) at=$&sense_start
  if word_bits[$bit] gt 0.5
    let column_split = node - node_b
  else
    let column_split = node_b - node
  end
  if column_split lt isolation_split
    let isolation_split = column_split
  end
end
let isolation_split_mv = isolation_split * 1e3
echo "isolation_split_mv = $&isolation_split_mv"

let sense_enable_ns = (sense_time - done_time) * 1e9
let output_ns = (latest - sense_time) * 1e9
let wordline_to_done_ns = (done_time - wordline_time) * 1e9
echo "sense_enable_ns = $&sense_enable_ns"
echo "output_ns = $&output_ns"
echo "wordline_to_done_ns = $&wordline_to_done_ns"
.endc

.end
