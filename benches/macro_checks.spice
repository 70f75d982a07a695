* Checks shared by the macro march testbenches

.control
let supply = v(probe_vdd)[0]
let half = supply / 2
let start = v(probe_t0)[0]
let period = v(probe_tp)[0]

* read data, sampled just before the next rising edge
let errors = 0
let n = 0
while n < length(read_cycles)
  let sample = start + (read_cycles[n] + 0.95) * period
  let rest = read_data[n]
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let expect = rest % 2
    let rest = (rest - expect) / 2
    let level = -1
    meas tran level find v(dout$bit) at=$&sample
    let errors = errors + (abs(level - expect * supply) gt half)
  end
  let n = n + 1
end

* split at the latch inputs, signed so a wrong split is negative
* Taken as sae crosses a fifth of the supply, before the tail conducts much,
* and again as sae reaches 80%, where the isolation has closed.
let split = supply
let split_close = supply
let sense_level = 0.2 * supply
let close_level = 0.8 * supply
let n = 0
while n < length(read_cycles)
  let edge = start + read_cycles[n] * period
  let sense = -1
  let close = -1
  meas tran sense when v(xmacro.sae)=$&sense_level rise=1 td=$&edge
  meas tran close when v(xmacro.sae)=$&close_level rise=1 td=$&edge
  if sense lt edge
    let split = -supply
    let split_close = -supply
  else
    let rest = read_data[n]
    foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let expect = rest % 2
      let rest = (rest - expect) / 2
      meas tran node find v(xmacro.xcolumn$column$sn) at=$&sense
      meas tran node_b find v(xmacro.xcolumn$column$snb) at=$&sense
      let difference = (2 * expect - 1) * (node - node_b)
      if difference lt split
        let split = difference
      end
      meas tran node find v(xmacro.xcolumn$column$sn) at=$&close
      meas tran node_b find v(xmacro.xcolumn$column$snb) at=$&close
      let difference = (2 * expect - 1) * (node - node_b)
      if difference lt split_close
        let split_close = difference
      end
    end
  end
  let n = n + 1
end

* highest unselected wordline in each access cycle
let wordline_peak = 0
let n = 0
while n < length(access_cycles)
  let window_start = start + access_cycles[n] * period
  let window_end = window_start + period
  let selected = access_words[n]
  let row = 0
  foreach row_name 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    if row ne selected
      meas tran peak max v(xmacro.wl$row_name) from=$&window_start to=$&window_end
      if peak gt wordline_peak
        let wordline_peak = peak
      end
    end
    let row = row + 1
  end
  let n = n + 1
end

* bit lines and replica at the rising edge after each write
let restore = 0
let done_at_edge = 0
let n = 0
while n < length(write_cycles)
  let edge = start + (write_cycles[n] + 1) * period
  foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran line find v(xmacro.xcolumn$column$bl) at=$&edge
    meas tran line_b find v(xmacro.xcolumn$column$blb) at=$&edge
    let deficit = supply - line
    if deficit gt restore
      let restore = deficit
    end
    let deficit = supply - line_b
    if deficit gt restore
      let restore = deficit
    end
  end
  meas tran done find v(xmacro.rbl_done) at=$&edge
  if done gt done_at_edge
    let done_at_edge = done
  end
  let n = n + 1
end

let split_mv = split * 1000
let split_close_mv = split_close * 1000
let wordline_peak_pct = wordline_peak / supply * 100
let restore_mv = restore * 1000
let rbl_done_at_edge_pct = done_at_edge / supply * 100
echo "errors = $&errors"
echo "split_mv = $&split_mv"
echo "split_close_mv = $&split_close_mv"
echo "wordline_peak_pct = $&wordline_peak_pct"
echo "restore_mv = $&restore_mv"
echo "rbl_done_at_edge_pct = $&rbl_done_at_edge_pct"
.endc
