* EBERS sense amplifier input offset and resolution time, column-loaded

.param edge = 100p
.param reset_end = 0.3n
.param precharge_end = 1.0n
.param develop_start = 1.4n
.param develop_end = 1.9n
.param sense_start = 2.4n
.param finish = 4.5n
.param coupling = 4f

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* column under test, connected as in the column netlist
* The blocks are placed one by one because the bit lines, which the split
* needs to reach, are not ports of the column.
xcell0  bl blb wl_off  vdd 0 ebers_bitcell
xcell1  bl blb wl_off  vdd 0 ebers_bitcell
xcell2  bl blb wl_off  vdd 0 ebers_bitcell
xcell3  bl blb wl_off  vdd 0 ebers_bitcell
xcell4  bl blb wl_off  vdd 0 ebers_bitcell
xcell5  bl blb wl_off  vdd 0 ebers_bitcell
xcell6  bl blb wl_off  vdd 0 ebers_bitcell
xcell7  bl blb wl_off  vdd 0 ebers_bitcell
xcell8  bl blb wl_off  vdd 0 ebers_bitcell
xcell9  bl blb wl_off  vdd 0 ebers_bitcell
xcell10 bl blb wl_off vdd 0 ebers_bitcell
xcell11 bl blb wl_off vdd 0 ebers_bitcell
xcell12 bl blb wl_off vdd 0 ebers_bitcell
xcell13 bl blb wl_off vdd 0 ebers_bitcell
xcell14 bl blb wl_off vdd 0 ebers_bitcell
xcell15 bl blb wl_off vdd 0 ebers_bitcell
xprecharge bl blb pre_n vdd ebers_precharge
xwrite bl blb 0 we_en vdd 0 ebers_write_driver
xsense bl blb sae_column sa_iso pre_n rst_n dout vdd 0 ebers_sense_amp

* Each line holds half ones and half zeros, so both lines see the same cell
* junctions. Without a start the cells would sit metastable in the operating point.
.ic v(xcell0.q)={vdd} v(xcell0.qb)=0 v(xcell1.q)=0 v(xcell1.qb)={vdd}
.ic v(xcell2.q)={vdd} v(xcell2.qb)=0 v(xcell3.q)=0 v(xcell3.qb)={vdd}
.ic v(xcell4.q)={vdd} v(xcell4.qb)=0 v(xcell5.q)=0 v(xcell5.qb)={vdd}
.ic v(xcell6.q)={vdd} v(xcell6.qb)=0 v(xcell7.q)=0 v(xcell7.qb)={vdd}
.ic v(xcell8.q)={vdd} v(xcell8.qb)=0 v(xcell9.q)=0 v(xcell9.qb)={vdd}
.ic v(xcell10.q)={vdd} v(xcell10.qb)=0 v(xcell11.q)=0 v(xcell11.qb)={vdd}
.ic v(xcell12.q)={vdd} v(xcell12.qb)=0 v(xcell13.q)=0 v(xcell13.qb)={vdd}
.ic v(xcell14.q)={vdd} v(xcell14.qb)=0 v(xcell15.q)=0 v(xcell15.qb)={vdd}

* bit-line wire, 60 um between neighbours at 0.19 fF/um, near the 12 fF
* that the drawn column extracts
cwire_bl  bl  0 11f
cwire_blb blb 0 11f

* output load, a flop input and wire
xload_dout 0 dout 0 0 vbench vbench load_dout sky130_fd_sc_hd__dfxtp_1
cwire_dout dout 0 10f

* wordlines held low by one wordline driver
* The column's wordlines only need to stay low here, so one driver of the
* decoder's size holds all 16, which keeps the run short.
xwordline_off vdd wl_off vdd 0 ebers_inv wn=1.2 wp=2.4
* column controls, read in progress
xdriver pre_n_in vdd rbl_done 0 0 pre_n sae sa_iso we_en vdd 0 ebers_control_driver
cwire_sae   sae   0 12f
cwire_pre_n pre_n 0 7f

* the other 15 sense amplifiers on sae
* A capacitor stands in for them. The first run measures the charge that
* the column's own sense amplifier draws from sae and sets this capacitor to
* 15 times it, so the load follows the sense amplifier's sizes.
vsae_probe sae sae_column 0
cload_sae sae 0 150f

* controller outputs and reset through 50 ohm and a kit buffer
vrst_n source_rst_n 0 pwl(0 0 {reset_end} 0 {reset_end + edge} {vdd})
vpre_n source_pre_n 0 pwl(0 0 {precharge_end} 0 {precharge_end + edge} {vdd})
vdone source_done 0 pwl(0 0 {sense_start} 0 {sense_start + edge} {vdd})
rrst_n source_rst_n drive_rst_n 50
rpre_n source_pre_n drive_pre_n 50
rdone source_done drive_done 50
xdrive_rst_n drive_rst_n 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_2
xdrive_pre_n drive_pre_n 0 0 vbench vbench pre_n_in sky130_fd_sc_hd__buf_2
xdrive_done drive_done 0 0 vbench vbench rbl_done sky130_fd_sc_hd__buf_2

* split
* Once precharge is off, a step through a small capacitor lowers one floating
* line and leaves it there, so nothing holds the lines while the latch fires.
* A positive step lowers blb and a negative one lowers bl, and the capacitors
* sit on both lines to load them alike.
vdevelop develop 0 pwl(0 0 {develop_start} 0 {develop_end} 1)
vstep_bl step_bl_size 0 0
vstep_blb step_blb_size 0 0
bstep_bl step_bl 0 v = -v(step_bl_size) * v(develop)
bstep_blb step_blb 0 v = -v(step_blb_size) * v(develop)
ccouple_bl  bl  step_bl  {coupling}
ccouple_blb blb step_blb {coupling}

* Sparse rather than KLU, which failed the first time step of one mismatch
* sample at tt. A 10 ps step limit agrees with 5 ps to a few uV of offset,
* while 20 ps moves it by 0.2 mV.
.save v(dout) v(sae) v(xsense.sn) v(xsense.snb) i(vsae_probe)
.tran 10p {finish}

.control
* Vectors that must outlive a run are kept in the const plot, because each
* run makes a new current plot. The decision and the split of a run are
* carried back in shell variables.
setplot const
let supply = @vdd[dc]
let half = supply / 2
let enable = supply * 0.2
* steps of 1.5 V give about 170 mV of split at tt
let end_step = 1.5
let low_step = -end_step
let high_step = end_step
let low_split = 0
let high_split = 0
let trials = 13
let columns = 16

* load of the other columns, from a run at the high end
alter vstep_blb dc = $&end_step
run
let foot = supply * 0.01
meas tran rise_start when v(sae)=$&foot rise=1
meas tran charge integ i(vsae_probe) from=$&rise_start
let load = (columns - 1) * charge / supply
set load_value = "$&load"
set sweep = $curplot
setplot const
destroy $sweep
alter cload_sae = $load_value
alter vstep_blb dc = 0
let trial = 0
let bracketed = 1

* ends first, which must give dout 0 with bl low and 1 with blb low
while trial lt trials
  if trial = 0
    let step = low_step
  else
    if trial = 1
      let step = high_step
    else
      let step = (low_step + high_step) / 2
    end
  end
  let size_bl = (step lt 0) * -step
  let size_blb = (step gt 0) * step
  alter vstep_bl dc = $&size_bl
  alter vstep_blb dc = $&size_blb
  run

  * split at the latch inputs as sae crosses 0.2 VDD, decision at the end
  meas tran sense_time when v(sae)=$&enable rise=1
  meas tran sense_level find v(xsense.sn) at=$&sense_time
  meas tran sense_level_b find v(xsense.snb) at=$&sense_time
  let split = sense_level - sense_level_b
  let last = length(v(dout)) - 1
  let level = v(dout)[last] gt half
  set decision = "$&level"
  set split_value = "$&split"
  set sweep = $curplot
  setplot const
  destroy $sweep

  if trial lt 2
    if $decision ne trial
      let bracketed = 0
      break
    end
    if trial = 0
      let low_split = $split_value
      let end_low_split = low_split
    else
      let high_split = $split_value
      let end_high_split = high_split
    end
  else
    if $decision
      let high_step = step
      let high_split = $split_value
    else
      let low_step = step
      let low_split = $split_value
    end
  end
  let trial = trial + 1
end

if bracketed
  let offset_mv = (low_split + high_split) / 2 * 1000
  print offset_mv
else
  echo "Error: dout does not change between steps of $&low_step V and $&high_step V"
end

* resolution at a 120 mV split at the latch inputs, blb low
* The split is close to linear in the step, so the two ends give the step.
let slope = (end_high_split - end_low_split) / (2 * end_step)
let step = end_step - (end_high_split - 0.12) / slope
alter vstep_bl dc = 0
alter vstep_blb dc = $&step
run
meas tran sense_edge when v(sae)=$&half rise=1
meas tran output_edge when v(dout)=$&half rise=1 td=$&sense_edge
let resolve_ns = (output_edge - sense_edge) * 1e9
print resolve_ns
.endc

.end
