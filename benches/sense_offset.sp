* EBERS sense amplifier input offset and resolution time

.param edge = 100p
.param reset_end = 0.2n
.param precharge_end = 0.4n
.param develop_start = 0.5n
.param develop_end = 1.0n
.param sense_start = 1.2n
.param finish = 3n
.param line_resistance = 500
.param line_capacitance = 25f

xdut bl blb sae 0 pre_n rst_n dout vdd 0 ebers_sense_amp
cdout dout 0 10f

vdd vdd 0 {vdd}

* controls
vrst_n rst_n 0 pwl(0 0 {reset_end} 0 {reset_end + edge} {vdd})
vpre_n pre_n 0 pwl(0 0 {precharge_end} 0 {precharge_end + edge} {vdd})
vsae_source sae_source 0 pwl(0 0 {sense_start} 0 {sense_start + edge} {vdd})
rsae_source sae_source sae_drive 50
xsae_drive sae_drive 0 0 vdd vdd sae sky130_fd_sc_hd__buf_2

* bit lines
* The split is bl minus blb. A read lowers one line from VDD, so only
* that line drops and the common mode sits half a split below VDD, as it
* does at sense enable. The drop ramps in after precharge and then holds,
* so the latch fires on the level that was set.
vdevelop develop 0 pwl(0 0 {develop_start} 0 {develop_end} 1)
vsplit_bl split_bl 0 0
vsplit_blb split_blb 0 0
bbl bl_drive 0 v = {vdd} - v(split_bl) * v(develop)
bblb blb_drive 0 v = {vdd} - v(split_blb) * v(develop)
rbl bl_drive bl {line_resistance}
rblb blb_drive blb {line_resistance}
cbl bl 0 {line_capacitance}
cblb blb 0 {line_capacitance}

.options klu
.save v(dout) v(sae)
* A 20 ps step limit moves the trip point by two bisection steps, while
* 10 ps agrees with 5 ps.
.tran 10p {finish}

.control
* Vectors that must outlive a run are kept in the const plot, because
* each run makes a new current plot. The decision of a run is carried
* back in a shell variable.
setplot const
let half = @vdd[dc] / 2
let low_mv = -150
let high_mv = 150
let trials = 13
let trial = 0
let bracketed = 1

* ends first, which must give dout 0 with bl low and 1 with blb low
while trial lt trials
  if trial = 0
    let split_mv = low_mv
  else
    if trial = 1
      let split_mv = high_mv
    else
      let split_mv = (low_mv + high_mv) / 2
    end
  end
  let drop_bl = (split_mv lt 0) * -split_mv / 1000
  let drop_blb = (split_mv gt 0) * split_mv / 1000
  alter vsplit_bl dc = $&drop_bl
  alter vsplit_blb dc = $&drop_blb
  run
  let last = length(v(dout)) - 1
  let level = v(dout)[last] gt half
  set decision = "$&level"
  set sweep = $curplot
  setplot const
  destroy $sweep

  if trial lt 2
    if $decision ne trial
      let bracketed = 0
      break
    end
  else
    if $decision
      let high_mv = split_mv
    else
      let low_mv = split_mv
    end
  end
  let trial = trial + 1
end

if bracketed
  let offset_mv = (low_mv + high_mv) / 2
  print offset_mv
else
  echo "Error: dout does not change between $&low_mv mV and $&high_mv mV of split"
end

* resolution at 120 mV, blb low
alter vsplit_bl dc = 0
alter vsplit_blb dc = 0.12
run
meas tran sense_edge when v(sae)=$&half rise=1
meas tran output_edge when v(dout)=$&half rise=1 td=$&sense_edge
let resolve_ns = (output_edge - sense_edge) * 1e9
print resolve_ns
.endc

.end
