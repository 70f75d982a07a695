EBERS block run: clock pin to wl_en through the routed controller and its clock root

* The controller is reset, then two reads are clocked, so the start toggle
* rises in one and falls in the other, and the slower gives the stage. The
* outputs drive the decoder and the control driver, as in the macro.
.include build/ebers_ctrl.spice

vmacro vdd 0 {vdd}
vbench vbench 0 {vdd}

* clock and reset through 50 ohm and a kit buffer, as the macro testbenches
vsource_clk source_clk 0 pwl(0 0 3n 0 3.1n {vdd} 10n {vdd} 10.1n 0 15n 0 15.1n {vdd})
rsource_clk source_clk drive_clk 50
xdrive_clk drive_clk 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2
vsource_rst_n source_rst_n 0 pwl(0 0 1n 0 1.1n {vdd})
rsource_rst_n source_rst_n drive_rst_n 50
xdrive_rst_n drive_rst_n 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_2

* read of word 15, inputs settled long before the edge
vce ce 0 {vdd}
vwe we 0 0
vaddr addr 0 {vdd}
vdin din 0 0
* the replica fires once in the first read, which closes it
vrwl rwl 0 0
vsource_done source_done 0 pwl(0 0 8n 0 8.1n {vdd} 9n {vdd} 9.1n 0)
rsource_done source_done drive_done 50
xdrive_done drive_done 0 0 vbench vbench rbl_done sky130_fd_sc_hd__buf_2

xcontrol clk rst_n ce we addr addr addr addr
+ din din din din din din din din din din din din din din din din rwl rbl_done
+ addr_q0 addr_q1 addr_q2 addr_q3
+ din_q0 din_q1 din_q2 din_q3 din_q4 din_q5 din_q6 din_q7 din_q8 din_q9 din_q10 din_q11 din_q12 din_q13 din_q14 din_q15
+ wl_en pre_n_control read_q sa_iso_control we_en_control vdd 0 ebers_ctrl

* next stages
xdecoder addr_q0 addr_q1 addr_q2 addr_q3 wl_en
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl_load vdd 0 ebers_decoder
xdriver pre_n_control read_q rbl_done sa_iso_control we_en_control pre_n sae sa_iso we_en vdd 0 ebers_control_driver
cwire_din_q0 din_q0 0 8f
cwire_din_q1 din_q1 0 8f
cwire_din_q2 din_q2 0 8f
cwire_din_q3 din_q3 0 8f
cwire_din_q4 din_q4 0 8f
cwire_din_q5 din_q5 0 8f
cwire_din_q6 din_q6 0 8f
cwire_din_q7 din_q7 0 8f
cwire_din_q8 din_q8 0 8f
cwire_din_q9 din_q9 0 8f
cwire_din_q10 din_q10 0 8f
cwire_din_q11 din_q11 0 8f
cwire_din_q12 din_q12 0 8f
cwire_din_q13 din_q13 0 8f
cwire_din_q14 din_q14 0 8f
cwire_din_q15 din_q15 0 8f

* joins to the decoder, as the macro's estimates
cwire_addr_q0 addr_q0 0 8f
cwire_addr_q1 addr_q1 0 8f
cwire_addr_q2 addr_q2 0 8f
cwire_addr_q3 addr_q3 0 8f
cwire_wl_en wl_en 0 8f

.options klu
.tran 10p 20n

.control
save v(clk) v(xcontrol.clock) v(wl_en) v(vdd)
run
meas tran supply find v(vdd) at=0.5n
let half = supply / 2
meas tran clock_first when v(clk)=$&half rise=1
meas tran enable_first when v(wl_en)=$&half rise=1
meas tran clock_second when v(clk)=$&half rise=2
meas tran enable_second when v(wl_en)=$&half rise=2
meas tran buffered_second when v(xcontrol.clock)=$&half rise=2
let clock_ns = (enable_first - clock_first) * 1e9
let second_ns = (enable_second - clock_second) * 1e9
let insertion_ns = (buffered_second - clock_second) * 1e9
echo "toggle_rise_ns = $&clock_ns"
echo "toggle_fall_ns = $&second_ns"
echo "insertion_ns = $&insertion_ns"
if second_ns gt clock_ns
  let clock_ns = second_ns
end
echo "clock_ns = $&clock_ns"
.endc

.end
