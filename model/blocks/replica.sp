EBERS block run: replica, dummy wordline to rbl_done

* The decoder raises rwl as in a read, and precharge lets go through the
* controller's own gate and the control driver.
vmacro vdd 0 {vdd}
vbench vbench 0 {vdd}
vlv_mode lv_mode 0 {lv_mode * vdd}

* previous stage
vsource_addr source_addr 0 pwl(0 0 1n 0 1.1n {vdd})
xaddr0 source_addr 0 0 vdd vdd addr_q0 sky130_fd_sc_hd__buf_1
xaddr1 source_addr 0 0 vdd vdd addr_q1 sky130_fd_sc_hd__buf_1
xaddr2 source_addr 0 0 vdd vdd addr_q2 sky130_fd_sc_hd__buf_1
xaddr3 source_addr 0 0 vdd vdd addr_q3 sky130_fd_sc_hd__buf_1
vsource_enable source_enable 0 pwl(0 {vdd} 4n {vdd} 4.1n 0)
xenable source_enable 0 vdd 0 0 0 vdd vdd wl_en sky130_fd_sc_hd__o22ai_1
xdecoder addr_q0 addr_q1 addr_q2 addr_q3 wl_en
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl vdd 0 ebers_decoder
xpre_gate wl_en rwl 0 0 vdd vdd pre_n_control sky130_fd_sc_hd__or2_1
xwe_gate wl_en rwl 0 0 0 vdd vdd we_en_control sky130_fd_sc_hd__o21a_1

xreplica rwl pre_n lv_mode rbl_done vdd 0 ebers_replica

* next stages: the sae gate and drivers, the controller's done flop, the wire back
xdriver pre_n_control read_q rbl_done 0 0 pre_n sae sa_iso we_en vdd 0 ebers_control_driver
vread_q read_q 0 {vdd}
xdone rbl_done vdd vdd 0 0 vdd vdd done_t sky130_fd_sc_hd__dfrtp_1
cwire_rbl_done rbl_done 0 16f
cwire_pre_n pre_n 0 12f
cwire_sae sae 0 12f
* joins to the controller, as the macro's estimates
cwire_rwl rwl 0 19f
cwire_addr_q0 addr_q0 0 8f
cwire_addr_q1 addr_q1 0 8f
cwire_addr_q2 addr_q2 0 8f
cwire_addr_q3 addr_q3 0 8f
cwire_wl_en wl_en 0 8f

.options klu
.tran 10p 9n

.control
save v(vdd) v(rwl) v(rbl_done)
run
meas tran supply find v(vdd) at=0.5n
let half = supply / 2
meas tran dummy_time when v(rwl)=$&half rise=1
meas tran done_time when v(rbl_done)=$&half rise=1
let replica_ns = (done_time - dummy_time) * 1e9
echo "replica_ns = $&replica_ns"
.endc

.end
