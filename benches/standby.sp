EBERS standby: checkerboard held with the clock stopped low

.param lv_mode = 0
.param tp  = 10n
.param th  = 5.5n
.param tsu = 0.5n
.param thd = 1n
.param tr  = 0.1n
.param t0  = 5n
.param settle = 100n
.param window = 50n

.include build/stimulus/harness.spice
.include build/stimulus/standby.spice

* Bypass skips the model evaluation of devices whose bias has not moved, and
* the step limit of a fiftieth of the period (200 ps in run mode) leaves the
* edges to the truncation error control. No time is taken here, and together
* they halve the run.
.options klu bypass=1
.tran 50p {stop_time + settle + window} 0 {tp/50}

.control
* the column is its extracted netlist, flat, with inner nets named xcell0_q
set cell = ".xcell"
set q = "_q"
set qb = "_qb"
save i(vmacro) v(probe_vdd)
foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    save v(xmacro.xcolumn$column$cell$row$q) v(xmacro.xcolumn$column$cell$row$qb)
  end
end
run

let supply = v(probe_vdd)[0]
let finish = length(time) - 1
let average_from = time[finish] - 50n
let average_to = time[finish]
meas tran supply_current avg i(vmacro) from=$&average_from to=$&average_to
let leakage_ua = -supply_current * 1e6

* every cell must still hold its data firmly
let difference = supply
foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let split = abs(v(xmacro.xcolumn$column$cell$row$q)[finish] - v(xmacro.xcolumn$column$cell$row$qb)[finish])
    if split lt difference
      let difference = split
    end
  end
end
let node_difference_pct = difference / supply * 100
echo "leakage_ua = $&leakage_ua"
echo "node_difference_pct = $&node_difference_pct"
.endc

.end
