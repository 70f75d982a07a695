EBERS block run: decoder, address and wl_en to the wordlines and the dummy row

* The address moves from word 0 to word 15 with wl_en low, so the select lines
* of row 15 rise and those of row 0 fall, then wl_en rises.
* Each input comes through a kit gate of about the drive of the controller's own.
vmacro vdd 0 {vdd}
vbench vbench 0 {vdd}

vsource_addr source_addr 0 pwl(0 0 1n 0 1.1n {vdd})
xaddr0 source_addr 0 0 vdd vdd addr_q0 sky130_fd_sc_hd__buf_1
xaddr1 source_addr 0 0 vdd vdd addr_q1 sky130_fd_sc_hd__buf_1
xaddr2 source_addr 0 0 vdd vdd addr_q2 sky130_fd_sc_hd__buf_1
xaddr3 source_addr 0 0 vdd vdd addr_q3 sky130_fd_sc_hd__buf_1

* wl_en through a gate with one input live
vsource_enable source_enable 0 pwl(0 {vdd} 4n {vdd} 4.1n 0)
xenable source_enable 0 vdd 0 0 0 vdd vdd wl_en sky130_fd_sc_hd__o22ai_1

xdecoder addr_q0 addr_q1 addr_q2 addr_q3 wl_en
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl vdd 0 ebers_decoder

* next stages: the replica on rwl, and two kit gates on rwl as in the controller
xreplica rwl pre_n 0 rbl_done vdd 0 ebers_replica
vpre_n pre_n 0 {vdd}
xpre_gate wl_en rwl 0 0 vdd vdd pre_or sky130_fd_sc_hd__or2_1
xwe_gate wl_en rwl 0 0 0 vdd vdd we_or sky130_fd_sc_hd__o21a_1
* wl15 as the dummy row sees its own: the pass gates of 16 cells and the drawn wire
xload0  wl15 0 ebers_decoder_load
xload1  wl15 0 ebers_decoder_load
xload2  wl15 0 ebers_decoder_load
xload3  wl15 0 ebers_decoder_load
xload4  wl15 0 ebers_decoder_load
xload5  wl15 0 ebers_decoder_load
xload6  wl15 0 ebers_decoder_load
xload7  wl15 0 ebers_decoder_load
xload8  wl15 0 ebers_decoder_load
xload9  wl15 0 ebers_decoder_load
xload10 wl15 0 ebers_decoder_load
xload11 wl15 0 ebers_decoder_load
xload12 wl15 0 ebers_decoder_load
xload13 wl15 0 ebers_decoder_load
xload14 wl15 0 ebers_decoder_load
xload15 wl15 0 ebers_decoder_load
cwire_wl15 wl15 0 16f
* joins to the controller, as the macro's estimates
cwire_rwl rwl 0 19f
cwire_addr_q0 addr_q0 0 8f
cwire_addr_q1 addr_q1 0 8f
cwire_addr_q2 addr_q2 0 8f
cwire_addr_q3 addr_q3 0 8f
cwire_wl_en wl_en 0 8f

.options klu
.tran 10p 7n

.control
save v(vdd) v(addr_q0) v(addr_q3) v(xdecoder.low0) v(xdecoder.high0) v(xdecoder.low3)
+ v(xdecoder.high3) v(wl_en) v(rwl) v(wl15)
run
meas tran supply find v(vdd) at=0.5n
let half = supply / 2
meas tran address_time when v(addr_q0)=$&half rise=1
meas tran low_time when v(xdecoder.low3)=$&half rise=1
meas tran high_time when v(xdecoder.high3)=$&half rise=1
meas tran low_fall when v(xdecoder.low0)=$&half fall=1
meas tran high_fall when v(xdecoder.high0)=$&half fall=1
meas tran enable_time when v(wl_en)=$&half rise=1
meas tran dummy_time when v(rwl)=$&half rise=1
meas tran wordline_time when v(wl15)=$&half rise=1
let select_time = low_time
if high_time gt select_time
  let select_time = high_time
end
let deselect_time = low_fall
if high_fall gt deselect_time
  let deselect_time = high_fall
end
let address_ns = (select_time - address_time) * 1e9
let address_fall_ns = (deselect_time - address_time) * 1e9
let decoder_ns = (dummy_time - enable_time) * 1e9
let wordline_ns = (wordline_time - enable_time) * 1e9
echo "address_ns = $&address_ns"
echo "address_fall_ns = $&address_fall_ns"
echo "decoder_ns = $&decoder_ns"
echo "wordline_ns = $&wordline_ns"
.endc

.end
