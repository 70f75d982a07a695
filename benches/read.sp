EBERS read: far word after word 0 with inverse data, access time, energy and stage times

* minimum period and minimum high time of each mode
.param lv_mode = 0
.param tp  = {lv_mode > 0.5 ? 25n : 10n}
.param th  = {lv_mode > 0.5 ? 12n : 5n}
.param tsu = {lv_mode > 0.5 ? 1n : 0.5n}
.param thd = {lv_mode > 0.5 ? 1.5n : 1n}
.param tr  = 0.1n
.param t0  = 5n

.include build/stimulus/harness.spice
.include build/stimulus/read.spice

* Bypass skips the model evaluation of devices whose bias has not moved,
* about a third faster on the idle half of each cycle.
.options klu bypass=1
.tran 50p {stop_time} 0 50p

.include benches/macro_saves.spice

.control
save v(xmacro.wl_en) v(xmacro.rwl) i(vmacro)
run
.endc

.include build/stimulus/read_expected.spice
.include benches/macro_checks.spice

.control
* the far word is read in the second and fourth read cycles
let access = 0
let energy = 0
let clock_stage = 0
let decoder_stage = 0
let replica_stage = 0
let enable_stage = 0
let output_stage = 0
let replica_lag = 1
let replica_to_sense = 0
let bits_switched = 16
foreach far 1 3
  let edge = start + read_cycles[$far] * period
  let lead_in = edge - 0.5n
  meas tran clock_time when v(clk)=$&half rise=1 td=$&lead_in
  meas tran enable_time when v(xmacro.wl_en)=$&half rise=1 td=$&lead_in
  meas tran wordline_time when v(xmacro.wl15)=$&half rise=1 td=$&lead_in
  meas tran dummy_time when v(xmacro.rwl)=$&half rise=1 td=$&lead_in
  meas tran done_time when v(xmacro.rbl_done)=$&half rise=1 td=$&lead_in
  meas tran sense_time when v(xmacro.sae)=$&half rise=1 td=$&lead_in
  meas tran wordline_fall when v(xmacro.wl15)=$&half fall=1 td=$&wordline_time
  meas tran dummy_fall when v(xmacro.rwl)=$&half fall=1 td=$&dummy_time

  * latest of the 16 outputs, each of which must switch
  let before = start + (read_cycles[$far] - 0.05) * period
  let after = start + (read_cycles[$far] + 0.95) * period
  let latest = 0
  let switched = 0
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran level_before find v(dout$bit) at=$&before
    meas tran level_after find v(dout$bit) at=$&after
    let switched = switched + (abs(level_after - level_before) gt half)
    meas tran output_time when v(dout$bit)=$&half cross=1 td=$&clock_time
    if output_time gt latest
      let latest = output_time
    end
  end
  if switched lt bits_switched
    let bits_switched = switched
  end

  let cycle_end = edge + period
  meas tran charge integ i(vmacro) from=$&edge to=$&cycle_end
  let energy = energy - charge * supply / 2

  * worst of the two reads, stage by stage
  let stage = latest - clock_time
  if stage gt access
    let access = stage
  end
  let stage = enable_time - clock_time
  if stage gt clock_stage
    let clock_stage = stage
  end
  let stage = wordline_time - enable_time
  if stage gt decoder_stage
    let decoder_stage = stage
  end
  let stage = done_time - dummy_time
  if stage gt replica_stage
    let replica_stage = stage
  end
  let stage = sense_time - done_time
  if stage gt enable_stage
    let enable_stage = stage
  end
  let stage = sense_time - dummy_time
  if stage gt replica_to_sense
    let replica_to_sense = stage
  end
  let stage = latest - sense_time
  if stage gt output_stage
    let output_stage = stage
  end
  * the replica must neither fire nor release precharge ahead of the real row
  let stage = dummy_time - wordline_time
  if stage lt replica_lag
    let replica_lag = stage
  end
  let stage = dummy_fall - wordline_fall
  if stage lt replica_lag
    let replica_lag = stage
  end
end

* energy of a write cycle, the largest of the writes after the first, which
* follows reset with the flops at their power-up state
let write_energy = 0
let write_index = 1
while write_index < length(write_cycles)
  let from_time = start + write_cycles[write_index] * period
  let to_time = from_time + period
  meas tran write_charge integ i(vmacro) from=$&from_time to=$&to_time
  let cycle_energy = -write_charge * supply
  if cycle_energy gt write_energy
    let write_energy = cycle_energy
  end
  let write_index = write_index + 1
end

* lowest level of the falling bit line in each read, least swing of 16 columns
let read_index = 0
while read_index < length(read_cycles)
  let from_time = start + read_cycles[read_index] * period
  let to_time = from_time + period
  let bitline_low = -supply
  foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran line_low min v(xmacro.xcolumn$column$bl) from=$&from_time to=$&to_time
    meas tran line_b_low min v(xmacro.xcolumn$column$blb) from=$&from_time to=$&to_time
    let column_low = line_low
    if line_b_low lt column_low
      let column_low = line_b_low
    end
    if column_low gt bitline_low
      let bitline_low = column_low
    end
  end
  let bitline_low_mv = bitline_low * 1000
  let read_number = read_index + 1
  echo "bitline_low_read{$&read_number}_mv = $&bitline_low_mv"
  let read_index = read_index + 1
end

* dout must hold the far word through the writes and the idle cycle that follow each read of it
let hold = 0
foreach far 1 3
  let from_time = start + (read_cycles[$far] + 0.95) * period
  let to_time = start + (read_cycles[$far] + 3) * period + 1n
  if to_time gt time[length(time) - 1]
    let to_time = time[length(time) - 1]
  end
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran held find v(dout$bit) at=$&from_time
    meas tran highest max v(dout$bit) from=$&from_time to=$&to_time
    meas tran lowest min v(dout$bit) from=$&from_time to=$&to_time
    let move = highest - held
    if move gt hold
      let hold = move
    end
    let move = held - lowest
    if move gt hold
      let hold = move
    end
  end
end

let dout_hold_pct = hold / supply * 100
let access_ns = access * 1e9
let energy_pj = energy * 1e12
let write_energy_pj = write_energy * 1e12
let clock_stage_ns = clock_stage * 1e9
let decoder_stage_ns = decoder_stage * 1e9
let replica_ns = replica_stage * 1e9
let sense_enable_stage_ns = enable_stage * 1e9
let output_stage_ns = output_stage * 1e9
let replica_lag_ns = replica_lag * 1e9
let replica_to_sense_ns = replica_to_sense * 1e9
echo "access_ns = $&access_ns"
echo "energy_pj = $&energy_pj"
echo "write_energy_pj = $&write_energy_pj"
echo "bits_switched = $&bits_switched"
echo "clock_stage_ns = $&clock_stage_ns"
echo "decoder_stage_ns = $&decoder_stage_ns"
echo "replica_ns = $&replica_ns"
echo "sense_enable_stage_ns = $&sense_enable_stage_ns"
echo "output_stage_ns = $&output_stage_ns"
echo "replica_lag_ns = $&replica_lag_ns"
echo "replica_to_sense_ns = $&replica_to_sense_ns"
echo "dout_hold_pct = $&dout_hold_pct"
.endc

.end
