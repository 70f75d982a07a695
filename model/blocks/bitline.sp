EBERS block run: bit-line capacitance and cell read current in one drawn column

* Sources hold both bit lines. The one on bl first ramps it 200 mV down with
* every row off, which gives the line's capacitance, then holds it at VDD
* while row 15 reads a 0 onto it, which gives the cell current.
.param ramp_start = 1n
.param ramp_end = 2n
.param step = 0.2
.csparam step = {step}
.param row_on = 3n
.param edge = 100p

vmacro vdd 0 {vdd}
vbench vbench 0 {vdd}

vbitline xcolumn.bl 0 pwl(0 {vdd} {ramp_start} {vdd} {ramp_end} {vdd - step} {ramp_end + 0.5n} {vdd})
* blb stays at VDD, as after precharge, or it would float low and write the cell
vbitline_b xcolumn.blb 0 {vdd}

vsource_row source_row 0 pwl(0 0 {row_on} 0 {row_on + edge} {vdd})
rsource_row source_row drive_row 50
xdrive_row drive_row 0 0 vbench vbench wl15 sky130_fd_sc_hd__buf_2

* precharge off, sense amplifier open to its bit lines, as before sae in a read
vpre_n pre_n 0 {vdd}
vrst_n rst_n 0 {vdd}

xcolumn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl15
+ pre_n 0 0 0 0 rst_n dout vdd 0 ebers_column
xload 0 dout 0 0 vbench vbench load_q sky130_fd_sc_hd__dfxtp_1
cwire_dout dout 0 10f

* row 15 holds a 0, so its q side pulls bl
.ic v(xcolumn.xcell15_q)=0 v(xcolumn.xcell15_qb)={vdd}

.options klu
.tran 5p 5n

.control
save v(vdd) i(vbitline) v(xcolumn.xcell15_q)
run
meas tran supply find v(vdd) at=0.5n
meas tran ramp_charge integ i(vbitline) from=1n to=2n
meas tran read_current avg i(vbitline) from=4n to=5n
meas tran cell_low find v(xcolumn.xcell15_q) at=5n
let bitline_ff = ramp_charge / step * 1e15
let cell_current_ua = -read_current * 1e6
let cell_node_mv = cell_low * 1e3
echo "bitline_ff = $&bitline_ff"
echo "cell_current_ua = $&cell_current_ua"
echo "cell_node_mv = $&cell_node_mv"
.endc

.end
