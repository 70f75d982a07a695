EBERS row decoder, drawn and extracted: wl_en to the far end of the selected wordline

* Word 15 then word 0, each after all four address bits change. The address and
* wl_en leave the same edge, as from flops on one clock leaf, so the dummy
* predecode has to hold the enable back on its own.
.param edge = 100p
.param change_15 = 1n
.param change_0 = 6n
.param width = 3n
.param finish = 10n
.param wire_c = {0.19f * 2.54}
* met1 at 0.125 ohm/sq, 0.26 um wide, one column
.param wire_r = {0.125 * 2.54 / 0.26}
.csparam change_0 = {change_0}
.csparam change_15 = {change_15}

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* Address and wl_en through 50 ohm and a kit buffer
vsource_addr source_addr 0 pwl(0 0 {change_15} 0 {change_15 + edge} {vdd}
+ {change_0} {vdd} {change_0 + edge} 0)
vsource_wl_en source_wl_en 0 pulse(0 {vdd} {change_15} {edge} {edge} {width} {change_0 - change_15} 2)
rsource_addr source_addr drive_addr 50
rsource_wl_en source_wl_en drive_wl_en 50
xdrive_addr0 drive_addr 0 0 vbench vbench addr_q0 sky130_fd_sc_hd__buf_2
xdrive_addr1 drive_addr 0 0 vbench vbench addr_q1 sky130_fd_sc_hd__buf_2
xdrive_addr2 drive_addr 0 0 vbench vbench addr_q2 sky130_fd_sc_hd__buf_2
xdrive_addr3 drive_addr 0 0 vbench vbench addr_q3 sky130_fd_sc_hd__buf_2
xdrive_wl_en drive_wl_en 0 0 vbench vbench wl_en sky130_fd_sc_hd__buf_2

xdecoder addr_q0 addr_q1 addr_q2 addr_q3 wl_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9
+ wl10 wl11 wl12 wl13 wl14 wl15 rwl vdd 0 ebers_decoder

* wl15 across 16 columns: a wire segment, then the cell's pass-gate pair, as
* in ebers_decoder_load
rwl15_1  wl15    wl15_1  {wire_r}
rwl15_2  wl15_1  wl15_2  {wire_r}
rwl15_3  wl15_2  wl15_3  {wire_r}
rwl15_4  wl15_3  wl15_4  {wire_r}
rwl15_5  wl15_4  wl15_5  {wire_r}
rwl15_6  wl15_5  wl15_6  {wire_r}
rwl15_7  wl15_6  wl15_7  {wire_r}
rwl15_8  wl15_7  wl15_8  {wire_r}
rwl15_9  wl15_8  wl15_9  {wire_r}
rwl15_10 wl15_9  wl15_10 {wire_r}
rwl15_11 wl15_10 wl15_11 {wire_r}
rwl15_12 wl15_11 wl15_12 {wire_r}
rwl15_13 wl15_12 wl15_13 {wire_r}
rwl15_14 wl15_13 wl15_14 {wire_r}
rwl15_15 wl15_14 wl15_15 {wire_r}
rwl15_16 wl15_15 wl15_16 {wire_r}
cwl15_1  wl15_1  0 {wire_c}
cwl15_2  wl15_2  0 {wire_c}
cwl15_3  wl15_3  0 {wire_c}
cwl15_4  wl15_4  0 {wire_c}
cwl15_5  wl15_5  0 {wire_c}
cwl15_6  wl15_6  0 {wire_c}
cwl15_7  wl15_7  0 {wire_c}
cwl15_8  wl15_8  0 {wire_c}
cwl15_9  wl15_9  0 {wire_c}
cwl15_10 wl15_10 0 {wire_c}
cwl15_11 wl15_11 0 {wire_c}
cwl15_12 wl15_12 0 {wire_c}
cwl15_13 wl15_13 0 {wire_c}
cwl15_14 wl15_14 0 {wire_c}
cwl15_15 wl15_15 0 {wire_c}
cwl15_16 wl15_16 0 {wire_c}
xpg15_1_left 0 wl15_1 0 0 sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.133 as=0.067 pd=1.50 ps=0.75
xpg15_1_right 0 wl15_1 0 0 sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.133 as=0.067 pd=1.50 ps=0.75
xpg15_2_left 0 wl15_2 0 0 sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.133 as=0.067 pd=1.50 ps=0.75
xpg15_2_right 0 wl15_2 0 0 sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.133 as=0.067 pd=1.50 ps=0.75
xpg15_3_left 0 wl15_3 0 0 sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.133 as=0.067 pd=1.50 ps=0.75
xpg15_3_right 0 wl15_3 0 0 sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.133 as=0.067 pd=1.50 ps=0.75
xpg15_4_left 0 wl15_4 0 0 sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.133 as=0.067 pd=1.50 ps=0.75
xpg15_4_right 0 wl15_4 0 0 sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.133 as=0.067 pd=1.50 ps=0.75
xpg15_5_left 0 wl15_5 0 0 sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.133 as=0.067 pd=1.50 ps=0.75
xpg15_5_right 0 wl15_5 0 0 sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.133 as=0.067 pd=1.50 ps=0.75
xpg15_6_left 0 wl15_6 0 0 sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.133 as=0.067 pd=1.50 ps=0.75
xpg15_6_right 0 wl15_6 0 0 sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.133 as=0.067 pd=1.50 ps=0.75
xpg15_7_left 0 wl15_7 0 0 sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.133 as=0.067 pd=1.50 ps=0.75
xpg15_7_right 0 wl15_7 0 0 sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.133 as=0.067 pd=1.50 ps=0.75
xpg15_8_left 0 wl15_8 0 0 sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.133 as=0.067 pd=1.50 ps=0.75
xpg15_8_right 0 wl15_8 0 0 sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.133 as=0.067 pd=1.50 ps=0.75
xpg15_9_left 0 wl15_9 0 0 sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.133 as=0.067 pd=1.50 ps=0.75
xpg15_9_right 0 wl15_9 0 0 sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.133 as=0.067 pd=1.50 ps=0.75
xpg15_10_left 0 wl15_10 0 0 sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.133 as=0.067 pd=1.50 ps=0.75
xpg15_10_right 0 wl15_10 0 0 sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.133 as=0.067 pd=1.50 ps=0.75
xpg15_11_left 0 wl15_11 0 0 sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.133 as=0.067 pd=1.50 ps=0.75
xpg15_11_right 0 wl15_11 0 0 sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.133 as=0.067 pd=1.50 ps=0.75
xpg15_12_left 0 wl15_12 0 0 sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.133 as=0.067 pd=1.50 ps=0.75
xpg15_12_right 0 wl15_12 0 0 sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.133 as=0.067 pd=1.50 ps=0.75
xpg15_13_left 0 wl15_13 0 0 sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.133 as=0.067 pd=1.50 ps=0.75
xpg15_13_right 0 wl15_13 0 0 sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.133 as=0.067 pd=1.50 ps=0.75
xpg15_14_left 0 wl15_14 0 0 sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.133 as=0.067 pd=1.50 ps=0.75
xpg15_14_right 0 wl15_14 0 0 sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.133 as=0.067 pd=1.50 ps=0.75
xpg15_15_left 0 wl15_15 0 0 sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.133 as=0.067 pd=1.50 ps=0.75
xpg15_15_right 0 wl15_15 0 0 sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.133 as=0.067 pd=1.50 ps=0.75
xpg15_16_left 0 wl15_16 0 0 sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.133 as=0.067 pd=1.50 ps=0.75
xpg15_16_right 0 wl15_16 0 0 sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.133 as=0.067 pd=1.50 ps=0.75

* wl0 the same way
rwl0_1  wl0    wl0_1  {wire_r}
rwl0_2  wl0_1  wl0_2  {wire_r}
rwl0_3  wl0_2  wl0_3  {wire_r}
rwl0_4  wl0_3  wl0_4  {wire_r}
rwl0_5  wl0_4  wl0_5  {wire_r}
rwl0_6  wl0_5  wl0_6  {wire_r}
rwl0_7  wl0_6  wl0_7  {wire_r}
rwl0_8  wl0_7  wl0_8  {wire_r}
rwl0_9  wl0_8  wl0_9  {wire_r}
rwl0_10 wl0_9  wl0_10 {wire_r}
rwl0_11 wl0_10 wl0_11 {wire_r}
rwl0_12 wl0_11 wl0_12 {wire_r}
rwl0_13 wl0_12 wl0_13 {wire_r}
rwl0_14 wl0_13 wl0_14 {wire_r}
rwl0_15 wl0_14 wl0_15 {wire_r}
rwl0_16 wl0_15 wl0_16 {wire_r}
cwl0_1  wl0_1  0 {wire_c}
cwl0_2  wl0_2  0 {wire_c}
cwl0_3  wl0_3  0 {wire_c}
cwl0_4  wl0_4  0 {wire_c}
cwl0_5  wl0_5  0 {wire_c}
cwl0_6  wl0_6  0 {wire_c}
cwl0_7  wl0_7  0 {wire_c}
cwl0_8  wl0_8  0 {wire_c}
cwl0_9  wl0_9  0 {wire_c}
cwl0_10 wl0_10 0 {wire_c}
cwl0_11 wl0_11 0 {wire_c}
cwl0_12 wl0_12 0 {wire_c}
cwl0_13 wl0_13 0 {wire_c}
cwl0_14 wl0_14 0 {wire_c}
cwl0_15 wl0_15 0 {wire_c}
cwl0_16 wl0_16 0 {wire_c}
xpg0_1_left 0 wl0_1 0 0 sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.133 as=0.067 pd=1.50 ps=0.75
xpg0_1_right 0 wl0_1 0 0 sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.133 as=0.067 pd=1.50 ps=0.75
xpg0_2_left 0 wl0_2 0 0 sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.133 as=0.067 pd=1.50 ps=0.75
xpg0_2_right 0 wl0_2 0 0 sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.133 as=0.067 pd=1.50 ps=0.75
xpg0_3_left 0 wl0_3 0 0 sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.133 as=0.067 pd=1.50 ps=0.75
xpg0_3_right 0 wl0_3 0 0 sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.133 as=0.067 pd=1.50 ps=0.75
xpg0_4_left 0 wl0_4 0 0 sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.133 as=0.067 pd=1.50 ps=0.75
xpg0_4_right 0 wl0_4 0 0 sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.133 as=0.067 pd=1.50 ps=0.75
xpg0_5_left 0 wl0_5 0 0 sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.133 as=0.067 pd=1.50 ps=0.75
xpg0_5_right 0 wl0_5 0 0 sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.133 as=0.067 pd=1.50 ps=0.75
xpg0_6_left 0 wl0_6 0 0 sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.133 as=0.067 pd=1.50 ps=0.75
xpg0_6_right 0 wl0_6 0 0 sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.133 as=0.067 pd=1.50 ps=0.75
xpg0_7_left 0 wl0_7 0 0 sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.133 as=0.067 pd=1.50 ps=0.75
xpg0_7_right 0 wl0_7 0 0 sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.133 as=0.067 pd=1.50 ps=0.75
xpg0_8_left 0 wl0_8 0 0 sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.133 as=0.067 pd=1.50 ps=0.75
xpg0_8_right 0 wl0_8 0 0 sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.133 as=0.067 pd=1.50 ps=0.75
xpg0_9_left 0 wl0_9 0 0 sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.133 as=0.067 pd=1.50 ps=0.75
xpg0_9_right 0 wl0_9 0 0 sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.133 as=0.067 pd=1.50 ps=0.75
xpg0_10_left 0 wl0_10 0 0 sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.133 as=0.067 pd=1.50 ps=0.75
xpg0_10_right 0 wl0_10 0 0 sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.133 as=0.067 pd=1.50 ps=0.75
xpg0_11_left 0 wl0_11 0 0 sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.133 as=0.067 pd=1.50 ps=0.75
xpg0_11_right 0 wl0_11 0 0 sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.133 as=0.067 pd=1.50 ps=0.75
xpg0_12_left 0 wl0_12 0 0 sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.133 as=0.067 pd=1.50 ps=0.75
xpg0_12_right 0 wl0_12 0 0 sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.133 as=0.067 pd=1.50 ps=0.75
xpg0_13_left 0 wl0_13 0 0 sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.133 as=0.067 pd=1.50 ps=0.75
xpg0_13_right 0 wl0_13 0 0 sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.133 as=0.067 pd=1.50 ps=0.75
xpg0_14_left 0 wl0_14 0 0 sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.133 as=0.067 pd=1.50 ps=0.75
xpg0_14_right 0 wl0_14 0 0 sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.133 as=0.067 pd=1.50 ps=0.75
xpg0_15_left 0 wl0_15 0 0 sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.133 as=0.067 pd=1.50 ps=0.75
xpg0_15_right 0 wl0_15 0 0 sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.133 as=0.067 pd=1.50 ps=0.75
xpg0_16_left 0 wl0_16 0 0 sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.133 as=0.067 pd=1.50 ps=0.75
xpg0_16_right 0 wl0_16 0 0 sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.133 as=0.067 pd=1.50 ps=0.75

* rwl carries the drawn dummy row only. The replica column would add load and
* make rwl later still, so leaving it out is the hard case for the lag.

.options klu
.tran 5p {finish}

.control
save v(vdd) v(wl_en) v(wl15_16) v(wl0_16) v(rwl) i(vdd)
save v(xdecoder.enable) v(xdecoder.low0) v(xdecoder.low3) v(xdecoder.high0) v(xdecoder.high3)
run
let half = v(vdd)[0] / 2
meas tran enable_15 when v(wl_en)=$&half rise=1
meas tran far_15 when v(wl15_16)=$&half rise=1
meas tran rwl_15 when v(rwl)=$&half rise=1
meas tran enable_0 when v(wl_en)=$&half rise=2
meas tran far_0 when v(wl0_16)=$&half rise=1 td=$&change_0
meas tran rwl_0 when v(rwl)=$&half rise=2
let delay_15 = (far_15 - enable_15) * 1e9
let delay_0 = (far_0 - enable_0) * 1e9
let delay_ns = max(delay_15, delay_0)
let replica_lag_ns = min(rwl_15 - far_15, rwl_0 - far_0) * 1e9
print delay_15 delay_0
print delay_ns
print replica_lag_ns
* decoder supply energy over the word 15 access, address change to the next one
meas tran charge_15 integ i(vdd) from=$&change_15 to=$&change_0
let energy_fj = -charge_15 * v(vdd)[0] * 1e15
print energy_fj

* enable lead at the rows over the last predecode line to settle, both accesses
meas tran enable_row_15 when v(xdecoder.enable)=$&half rise=1
meas tran low_on_15 when v(xdecoder.low3)=$&half rise=1
meas tran low_off_15 when v(xdecoder.low0)=$&half fall=1
meas tran high_on_15 when v(xdecoder.high3)=$&half rise=1
meas tran high_off_15 when v(xdecoder.high0)=$&half fall=1
meas tran enable_row_0 when v(xdecoder.enable)=$&half rise=2
meas tran low_on_0 when v(xdecoder.low0)=$&half rise=1 td=$&change_0
meas tran low_off_0 when v(xdecoder.low3)=$&half fall=1 td=$&change_0
meas tran high_on_0 when v(xdecoder.high0)=$&half rise=1 td=$&change_0
meas tran high_off_0 when v(xdecoder.high3)=$&half fall=1 td=$&change_0
let lead_15 = enable_row_15 - max(max(low_on_15, low_off_15), max(high_on_15, high_off_15))
let lead_0 = enable_row_0 - max(max(low_on_0, low_off_0), max(high_on_0, high_off_0))
let row_margin_ps = min(lead_15, lead_0) * 1e12
print row_margin_ps
.endc

.end
