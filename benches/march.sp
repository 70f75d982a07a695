EBERS march: checkerboard and inverse written and read, whole macro

* minimum period and minimum low time of each mode
.param lv_mode = 0
.param tp  = {lv_mode > 0.5 ? 25n : 10n}
.param th  = {lv_mode > 0.5 ? 15n : 5.5n}
.param tsu = {lv_mode > 0.5 ? 1n : 0.5n}
.param thd = {lv_mode > 0.5 ? 1.5n : 1n}
.param tr  = 0.1n
.param t0  = 5n

.include build/stimulus/harness.spice
.include build/stimulus/march.spice

* Bypass skips the model evaluation of devices whose bias has not moved, and
* the step limit of a fiftieth of the period (200 ps in run mode) leaves the
* edges to the truncation error control. No time is taken here, and together
* they halve the run.
.options klu bypass=1
.tran 50p {stop_time} 0 {tp/50}

.include benches/macro_saves.spice

.control
run
.endc

.include build/stimulus/march_expected.spice
.include benches/macro_checks.spice

.end
