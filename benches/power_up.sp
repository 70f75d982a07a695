EBERS power-up: output latches and cells started either way, reset with the clock running

* minimum period and high time of each mode
.param lv_mode = 0
.param start = 0
.param tp  = {lv_mode > 0.5 ? 25n : 10n}
.param th  = {lv_mode > 0.5 ? 12n : 5n}
.param tsu = {lv_mode > 0.5 ? 1n : 0.5n}
.param thd = {lv_mode > 0.5 ? 1.5n : 1n}
.param tr  = 0.1n
.param t0  = 5n

.include build/stimulus/harness.spice
.include build/stimulus/power_up.spice

* start state
* Even bits start with q at the level that start picks and odd bits at the
* other one. Each column also starts its diagonal cell one way and the cell
* mirrored across the array the other way. Cells left out settle where the
* operating point puts them, which does no harm with every wordline low.
* The column is its extracted netlist, flat, so inner nets are xsense_q and
* xcell0_q.
.param level = {start * vdd}
.param inverse = {vdd - level}
vprobe_start probe_start 0 {start}
.ic v(xmacro.xcolumn0.xsense_q)={level} v(xmacro.xcolumn0.xsense_qb)={inverse}
+ v(xmacro.xcolumn0.xcell0_q)={level} v(xmacro.xcolumn0.xcell0_qb)={inverse} v(xmacro.xcolumn0.xcell15_q)={inverse} v(xmacro.xcolumn0.xcell15_qb)={level}
.ic v(xmacro.xcolumn1.xsense_q)={inverse} v(xmacro.xcolumn1.xsense_qb)={level}
+ v(xmacro.xcolumn1.xcell1_q)={inverse} v(xmacro.xcolumn1.xcell1_qb)={level} v(xmacro.xcolumn1.xcell14_q)={level} v(xmacro.xcolumn1.xcell14_qb)={inverse}
.ic v(xmacro.xcolumn2.xsense_q)={level} v(xmacro.xcolumn2.xsense_qb)={inverse}
+ v(xmacro.xcolumn2.xcell2_q)={level} v(xmacro.xcolumn2.xcell2_qb)={inverse} v(xmacro.xcolumn2.xcell13_q)={inverse} v(xmacro.xcolumn2.xcell13_qb)={level}
.ic v(xmacro.xcolumn3.xsense_q)={inverse} v(xmacro.xcolumn3.xsense_qb)={level}
+ v(xmacro.xcolumn3.xcell3_q)={inverse} v(xmacro.xcolumn3.xcell3_qb)={level} v(xmacro.xcolumn3.xcell12_q)={level} v(xmacro.xcolumn3.xcell12_qb)={inverse}
.ic v(xmacro.xcolumn4.xsense_q)={level} v(xmacro.xcolumn4.xsense_qb)={inverse}
+ v(xmacro.xcolumn4.xcell4_q)={level} v(xmacro.xcolumn4.xcell4_qb)={inverse} v(xmacro.xcolumn4.xcell11_q)={inverse} v(xmacro.xcolumn4.xcell11_qb)={level}
.ic v(xmacro.xcolumn5.xsense_q)={inverse} v(xmacro.xcolumn5.xsense_qb)={level}
+ v(xmacro.xcolumn5.xcell5_q)={inverse} v(xmacro.xcolumn5.xcell5_qb)={level} v(xmacro.xcolumn5.xcell10_q)={level} v(xmacro.xcolumn5.xcell10_qb)={inverse}
.ic v(xmacro.xcolumn6.xsense_q)={level} v(xmacro.xcolumn6.xsense_qb)={inverse}
+ v(xmacro.xcolumn6.xcell6_q)={level} v(xmacro.xcolumn6.xcell6_qb)={inverse} v(xmacro.xcolumn6.xcell9_q)={inverse} v(xmacro.xcolumn6.xcell9_qb)={level}
.ic v(xmacro.xcolumn7.xsense_q)={inverse} v(xmacro.xcolumn7.xsense_qb)={level}
+ v(xmacro.xcolumn7.xcell7_q)={inverse} v(xmacro.xcolumn7.xcell7_qb)={level} v(xmacro.xcolumn7.xcell8_q)={level} v(xmacro.xcolumn7.xcell8_qb)={inverse}
.ic v(xmacro.xcolumn8.xsense_q)={level} v(xmacro.xcolumn8.xsense_qb)={inverse}
+ v(xmacro.xcolumn8.xcell8_q)={level} v(xmacro.xcolumn8.xcell8_qb)={inverse} v(xmacro.xcolumn8.xcell7_q)={inverse} v(xmacro.xcolumn8.xcell7_qb)={level}
.ic v(xmacro.xcolumn9.xsense_q)={inverse} v(xmacro.xcolumn9.xsense_qb)={level}
+ v(xmacro.xcolumn9.xcell9_q)={inverse} v(xmacro.xcolumn9.xcell9_qb)={level} v(xmacro.xcolumn9.xcell6_q)={level} v(xmacro.xcolumn9.xcell6_qb)={inverse}
.ic v(xmacro.xcolumn10.xsense_q)={level} v(xmacro.xcolumn10.xsense_qb)={inverse}
+ v(xmacro.xcolumn10.xcell10_q)={level} v(xmacro.xcolumn10.xcell10_qb)={inverse} v(xmacro.xcolumn10.xcell5_q)={inverse} v(xmacro.xcolumn10.xcell5_qb)={level}
.ic v(xmacro.xcolumn11.xsense_q)={inverse} v(xmacro.xcolumn11.xsense_qb)={level}
+ v(xmacro.xcolumn11.xcell11_q)={inverse} v(xmacro.xcolumn11.xcell11_qb)={level} v(xmacro.xcolumn11.xcell4_q)={level} v(xmacro.xcolumn11.xcell4_qb)={inverse}
.ic v(xmacro.xcolumn12.xsense_q)={level} v(xmacro.xcolumn12.xsense_qb)={inverse}
+ v(xmacro.xcolumn12.xcell12_q)={level} v(xmacro.xcolumn12.xcell12_qb)={inverse} v(xmacro.xcolumn12.xcell3_q)={inverse} v(xmacro.xcolumn12.xcell3_qb)={level}
.ic v(xmacro.xcolumn13.xsense_q)={inverse} v(xmacro.xcolumn13.xsense_qb)={level}
+ v(xmacro.xcolumn13.xcell13_q)={inverse} v(xmacro.xcolumn13.xcell13_qb)={level} v(xmacro.xcolumn13.xcell2_q)={level} v(xmacro.xcolumn13.xcell2_qb)={inverse}
.ic v(xmacro.xcolumn14.xsense_q)={level} v(xmacro.xcolumn14.xsense_qb)={inverse}
+ v(xmacro.xcolumn14.xcell14_q)={level} v(xmacro.xcolumn14.xcell14_qb)={inverse} v(xmacro.xcolumn14.xcell1_q)={inverse} v(xmacro.xcolumn14.xcell1_qb)={level}
.ic v(xmacro.xcolumn15.xsense_q)={inverse} v(xmacro.xcolumn15.xsense_qb)={level}
+ v(xmacro.xcolumn15.xcell15_q)={inverse} v(xmacro.xcolumn15.xcell15_qb)={level} v(xmacro.xcolumn15.xcell0_q)={level} v(xmacro.xcolumn15.xcell0_qb)={inverse}

.options klu bypass=1
.tran 50p {stop_time} 0 {tp/50}

.control
save v(clk) v(rst_n) v(probe_vdd) v(probe_tp) v(probe_start)
set cell = ".xcell"
set q = "_q"
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save v(dout$bit) v(xmacro.wl$bit) v(xmacro.xcolumn$bit$cell$bit$q)
end
run

let supply = v(probe_vdd)[0]
let half = supply / 2
let period = v(probe_tp)[0]
let finish = time[length(time) - 1]

* start state reached, or no figure
* Even bits and their diagonal cells start at the level of start, odd bits
* at the other one.
let start_level = v(probe_start)[0]
let started = 0
foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let expect = abs(start_level - ($column % 2)) * supply
  let started = started + (abs(v(dout$column)[0] - expect) lt 0.1 * supply)
  let started = started + (abs(v(xmacro.xcolumn$column$cell$column$q)[0] - expect) lt 0.1 * supply)
end

* dout sampled before the first edge after release and at the end of the idle cycle
meas tran release when v(rst_n)=$&half rise=1
meas tran first_edge when v(clk)=$&half rise=1 td=$&release
let before_edge = first_edge - 0.05 * period
let cycle_end = first_edge + 0.95 * period
let unknown = 0
let dout_high = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level_edge = supply
  let level_end = supply
  meas tran level_edge find v(dout$bit) at=$&before_edge
  meas tran level_end find v(dout$bit) at=$&cycle_end
  let unknown = unknown + ((abs(level_edge) gt 0.1 * supply) or (abs(level_end) gt 0.1 * supply))
  let peak = supply
  meas tran peak max v(dout$bit) from=$&release to=$&finish
  if peak gt dout_high
    let dout_high = peak
  end
end

* every wordline, from the start
let wordline_peak = 0
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let peak = supply
  meas tran peak max v(xmacro.wl$row) from=0 to=$&finish
  if peak gt wordline_peak
    let wordline_peak = peak
  end
end

let unknown_outputs = unknown
let dout_high_mv = dout_high * 1000
let wordline_peak_pct = wordline_peak / supply * 100
if started = 32
  echo "unknown_outputs = $&unknown_outputs"
else
  echo "Error: only $&started of 32 latches and cells took their start state"
end
echo "dout_high_mv = $&dout_high_mv"
echo "wordline_peak_pct = $&wordline_peak_pct"
.endc

.end
