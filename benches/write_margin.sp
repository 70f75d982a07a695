* EBERS bit cell write margin

* Timeline
* The wordline climbs 0.5 V past the supply, so a cell that needs more
* than VDD to write still flips and gives a negative margin. The 1 us ramp
* is slow enough that the flip lags the static trip point by about 2 mV.
.param overdrive = 0.5
.param ramp = 1u
.param edge = 100p
.param start_q = 5n
.param swap = {start_q + ramp + 35n}
.param start_qb = {swap + 20n}
.param finish = {start_qb + ramp + 10n}

xcell bl blb wl vdd 0 ebers_bitcell

vdd vdd 0 {vdd}

* wordline, one ramp for each side
vwl wl_drive 0 pwl(0 0 {start_q} 0 {start_q + ramp} {vdd + overdrive}
+ {swap - 15n} {vdd + overdrive} {swap - 15n + edge} 0
+ {start_qb} 0 {start_qb + ramp} {vdd + overdrive})
rwl wl_drive wl 50

* bit lines, 0 into q first, then 0 into qb
vbl bl_drive 0 pwl(0 0 {swap} 0 {swap + edge} {vdd})
rbl bl_drive bl 50
vblb blb_drive 0 pwl(0 {vdd} {swap} {vdd} {swap + edge} 0)
rblb blb_drive blb 50

.ic v(xcell.q)={vdd} v(xcell.qb)=0
.options klu
.save v(wl) v(xcell.q) v(xcell.qb)
.tran 1n {finish} 0 2n

.control
run
let supply = @vdd[dc]

* trip points
* The first write pulls q down through qb, the second lifts it back,
* so each event has its own direction and neither measure can pick up
* the other one.
let split = v(xcell.q) - v(xcell.qb)
meas tran wl_flip_q find v(wl) when split=0 fall=1
meas tran wl_flip_qb find v(wl) when split=0 rise=1

* margins
let margin_q_mv = 1000 * (supply - wl_flip_q)
let margin_qb_mv = 1000 * (supply - wl_flip_qb)
let margin_mv = margin_q_mv
if margin_qb_mv < margin_q_mv
  let margin_mv = margin_qb_mv
end
print margin_q_mv margin_qb_mv margin_mv
.endc

.end
