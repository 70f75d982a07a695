EBERS column alone, extracted: every cell written and read back as 1 and as 0

* Each row gets four cycles, write 1, read, write 0, read, so row r owns
* cycles 4r to 4r+3. Even cycles write, odd cycles read.
.param period = 5n
.param edge = 100p
.param rows = 16
.param cycles = {4 * rows}
.csparam period = {period}
.csparam cycles = {cycles}

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

xcolumn wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n din we_en sae sa_iso rst_n dout vdd 0 ebers_column

* dout drives a flop input and 10 fF of wire
xload 0 dout 0 0 vbench vbench load_q sky130_fd_sc_hd__dfxtp_1
cload dout 0 10f

* Controls through 50 ohm and a kit buffer
* pre_n precharges from 4.6 ns to 1 ns of the next cycle
vsource_pre_n source_pre_n 0 pulse(0 {vdd} 1n {edge} {edge} 3.6n {period})
* wordlines from 1.3 ns to 3.9 ns, four cycles a row
vsource_wl0  source_wl0  0 pulse(0 {vdd} {1.3n + 0 * 4 * period} {edge} {edge} 2.6n {period} 4)
vsource_wl1  source_wl1  0 pulse(0 {vdd} {1.3n + 1 * 4 * period} {edge} {edge} 2.6n {period} 4)
vsource_wl2  source_wl2  0 pulse(0 {vdd} {1.3n + 2 * 4 * period} {edge} {edge} 2.6n {period} 4)
vsource_wl3  source_wl3  0 pulse(0 {vdd} {1.3n + 3 * 4 * period} {edge} {edge} 2.6n {period} 4)
vsource_wl4  source_wl4  0 pulse(0 {vdd} {1.3n + 4 * 4 * period} {edge} {edge} 2.6n {period} 4)
vsource_wl5  source_wl5  0 pulse(0 {vdd} {1.3n + 5 * 4 * period} {edge} {edge} 2.6n {period} 4)
vsource_wl6  source_wl6  0 pulse(0 {vdd} {1.3n + 6 * 4 * period} {edge} {edge} 2.6n {period} 4)
vsource_wl7  source_wl7  0 pulse(0 {vdd} {1.3n + 7 * 4 * period} {edge} {edge} 2.6n {period} 4)
vsource_wl8  source_wl8  0 pulse(0 {vdd} {1.3n + 8 * 4 * period} {edge} {edge} 2.6n {period} 4)
vsource_wl9  source_wl9  0 pulse(0 {vdd} {1.3n + 9 * 4 * period} {edge} {edge} 2.6n {period} 4)
vsource_wl10 source_wl10 0 pulse(0 {vdd} {1.3n + 10 * 4 * period} {edge} {edge} 2.6n {period} 4)
vsource_wl11 source_wl11 0 pulse(0 {vdd} {1.3n + 11 * 4 * period} {edge} {edge} 2.6n {period} 4)
vsource_wl12 source_wl12 0 pulse(0 {vdd} {1.3n + 12 * 4 * period} {edge} {edge} 2.6n {period} 4)
vsource_wl13 source_wl13 0 pulse(0 {vdd} {1.3n + 13 * 4 * period} {edge} {edge} 2.6n {period} 4)
vsource_wl14 source_wl14 0 pulse(0 {vdd} {1.3n + 14 * 4 * period} {edge} {edge} 2.6n {period} 4)
vsource_wl15 source_wl15 0 pulse(0 {vdd} {1.3n + 15 * 4 * period} {edge} {edge} 2.6n {period} 4)
* writes: sa_iso isolates the sense amplifier first, we_en covers the wordline
vsource_sa_iso source_sa_iso 0 pulse(0 {vdd} 0.2n {edge} {edge} 4.3n {2 * period})
vsource_we_en source_we_en 0 pulse(0 {vdd} 1.1n {edge} {edge} 3.0n {2 * period})
* din is 1 in the first write of each row
vsource_din source_din 0 pulse(0 {vdd} 0 {edge} {edge} {period - edge} {4 * period})
* reads: sae 1.3 ns after the wordline, down before precharge
vsource_sae source_sae 0 pulse(0 {vdd} {period + 2.6n} {edge} {edge} 1.8n {2 * period})
* reset for the first nanosecond only
vsource_rst_n source_rst_n 0 pwl(0 0 1n 0 {1n + edge} {vdd})

rsource_pre_n source_pre_n drive_pre_n 50
xdrive_pre_n drive_pre_n 0 0 vbench vbench pre_n sky130_fd_sc_hd__buf_2
rsource_sa_iso source_sa_iso drive_sa_iso 50
xdrive_sa_iso drive_sa_iso 0 0 vbench vbench sa_iso sky130_fd_sc_hd__buf_2
rsource_we_en source_we_en drive_we_en 50
xdrive_we_en drive_we_en 0 0 vbench vbench we_en sky130_fd_sc_hd__buf_2
rsource_din source_din drive_din 50
xdrive_din drive_din 0 0 vbench vbench din sky130_fd_sc_hd__buf_2
rsource_sae source_sae drive_sae 50
xdrive_sae drive_sae 0 0 vbench vbench sae sky130_fd_sc_hd__buf_2
rsource_rst_n source_rst_n drive_rst_n 50
xdrive_rst_n drive_rst_n 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_2
rsource_wl0  source_wl0  drive_wl0  50
xdrive_wl0  drive_wl0  0 0 vbench vbench wl0  sky130_fd_sc_hd__buf_2
rsource_wl1  source_wl1  drive_wl1  50
xdrive_wl1  drive_wl1  0 0 vbench vbench wl1  sky130_fd_sc_hd__buf_2
rsource_wl2  source_wl2  drive_wl2  50
xdrive_wl2  drive_wl2  0 0 vbench vbench wl2  sky130_fd_sc_hd__buf_2
rsource_wl3  source_wl3  drive_wl3  50
xdrive_wl3  drive_wl3  0 0 vbench vbench wl3  sky130_fd_sc_hd__buf_2
rsource_wl4  source_wl4  drive_wl4  50
xdrive_wl4  drive_wl4  0 0 vbench vbench wl4  sky130_fd_sc_hd__buf_2
rsource_wl5  source_wl5  drive_wl5  50
xdrive_wl5  drive_wl5  0 0 vbench vbench wl5  sky130_fd_sc_hd__buf_2
rsource_wl6  source_wl6  drive_wl6  50
xdrive_wl6  drive_wl6  0 0 vbench vbench wl6  sky130_fd_sc_hd__buf_2
rsource_wl7  source_wl7  drive_wl7  50
xdrive_wl7  drive_wl7  0 0 vbench vbench wl7  sky130_fd_sc_hd__buf_2
rsource_wl8  source_wl8  drive_wl8  50
xdrive_wl8  drive_wl8  0 0 vbench vbench wl8  sky130_fd_sc_hd__buf_2
rsource_wl9  source_wl9  drive_wl9  50
xdrive_wl9  drive_wl9  0 0 vbench vbench wl9  sky130_fd_sc_hd__buf_2
rsource_wl10 source_wl10 drive_wl10 50
xdrive_wl10 drive_wl10 0 0 vbench vbench wl10 sky130_fd_sc_hd__buf_2
rsource_wl11 source_wl11 drive_wl11 50
xdrive_wl11 drive_wl11 0 0 vbench vbench wl11 sky130_fd_sc_hd__buf_2
rsource_wl12 source_wl12 drive_wl12 50
xdrive_wl12 drive_wl12 0 0 vbench vbench wl12 sky130_fd_sc_hd__buf_2
rsource_wl13 source_wl13 drive_wl13 50
xdrive_wl13 drive_wl13 0 0 vbench vbench wl13 sky130_fd_sc_hd__buf_2
rsource_wl14 source_wl14 drive_wl14 50
xdrive_wl14 drive_wl14 0 0 vbench vbench wl14 sky130_fd_sc_hd__buf_2
rsource_wl15 source_wl15 drive_wl15 50
xdrive_wl15 drive_wl15 0 0 vbench vbench wl15 sky130_fd_sc_hd__buf_2

* Cells start in alternate states, since the operating point would leave them
* metastable.
.ic v(xcolumn.xcell0.q)={vdd}  v(xcolumn.xcell1.q)=0  v(xcolumn.xcell2.q)={vdd}  v(xcolumn.xcell3.q)=0
.ic v(xcolumn.xcell4.q)={vdd}  v(xcolumn.xcell5.q)=0  v(xcolumn.xcell6.q)={vdd}  v(xcolumn.xcell7.q)=0
.ic v(xcolumn.xcell8.q)={vdd}  v(xcolumn.xcell9.q)=0  v(xcolumn.xcell10.q)={vdd} v(xcolumn.xcell11.q)=0
.ic v(xcolumn.xcell12.q)={vdd} v(xcolumn.xcell13.q)=0 v(xcolumn.xcell14.q)={vdd} v(xcolumn.xcell15.q)=0

* Bypass skips devices whose bias has not moved, most of them in any cycle.
.options klu bypass=1
.tran 20p {cycles * period}

.control
save v(vdd) v(sae) v(dout) v(xcolumn.xsense.sn) v(xcolumn.xsense.snb)
run

let supply = v(vdd)[0]
let half = supply / 2
let sense_level = 0.2 * supply
let errors = 0
let split = supply
let cycle = 1
while cycle lt cycles
  * odd cycles read; the first read of a row expects 1, the second 0
  let expect_one = (cycle % 4) eq 1
  let start = cycle * period

  * Each measure starts from a value it cannot return, so a failed one shows.
  let finish = start + period
  let sense_time = -1
  meas tran sense_time when v(sae)=$&sense_level rise=1 td=$&start
  let sn_level = -1000
  let snb_level = -1000
  if (sense_time gt start) * (sense_time lt finish)
    meas tran sn_level find v(xcolumn.xsense.sn) at=$&sense_time
    meas tran snb_level find v(xcolumn.xsense.snb) at=$&sense_time
  end
  if (sn_level lt -100) + (snb_level lt -100)
    let errors = errors + 1
    let split = -supply
  else
    if expect_one
      let margin = sn_level - snb_level
    else
      let margin = snb_level - sn_level
    end
    if margin lt split
      let split = margin
    end
  end

  * dout just before the next cycle
  let sample = finish - 0.1e-9
  let dout_level = -1000
  meas tran dout_level find v(dout) at=$&sample
  if dout_level lt -100
    let errors = errors + 1
  else
    if (dout_level gt half) ne expect_one
      let errors = errors + 1
    end
  end
  let cycle = cycle + 2
end

let split_mv = split * 1000
echo "errors = $&errors"
echo "split_mv = $&split_mv"
.endc

.end
