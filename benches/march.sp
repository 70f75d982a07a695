EBERS march: checkerboard and inverse written and read, whole macro

* minimum period and minimum low time of each mode
.param lv_mode = 0
.param tp  = {lv_mode > 0.5 ? 25n : 10n}
.param th  = {lv_mode > 0.5 ? 15n : 5.5n}
.param tsu = {lv_mode > 0.5 ? 1n : 0.5n}
.param thd = {lv_mode > 0.5 ? 1.5n : 1n}
.param tr  = 0.1n
.param t0  = 5n

.include benches/stimulus/harness.spice
.include benches/stimulus/march.spice

* Bypass skips the model evaluation of devices whose bias has not moved, and
* the step limit of a fiftieth of the period (200 ps in run mode) leaves the
* edges to the truncation error control. No time is taken here, and together
* they halve the run.
.options klu bypass=1
.tran 50p {stop_time} 0 {tp/50}

.control
set bl = ".bl"
set blb = ".blb"
save v(clk) v(xmacro.sae) v(xmacro.rbl_done)
save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
save v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save v(xmacro.wl$row)
end
foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save v(xmacro.xcolumn$column$bl) v(xmacro.xcolumn$column$blb)
end
save v(probe_vdd) v(probe_t0) v(probe_tp) v(probe_th)
run
.endc

.include benches/stimulus/march_expected.spice
.include benches/macro_checks.spice

.end
