* EBERS bit cell read butterfly

xcell bl blb wl vdd 0 ebers_bitcell

* supply and read bias
vdd vdd 0 {vdd}
vwl wl_drive 0 {vdd}
rwl wl_drive wl 10
vbl bl_drive 0 {vdd}
rbl bl_drive bl 10
vblb blb_drive 0 {vdd}
rblb blb_drive blb 10

* storage node forcing, q first
vq q_force 0 0
rforce_q q_force xcell.q 1
vqb qb_force 0 0
rforce_qb qb_force xcell.qb 1e12

.save v(xcell.q) v(xcell.qb)

.control
* The stop lies half a step past VDD so that rounding cannot drop the
* last point of the sweep.
let supply = @vdd[dc]
let step = supply / 200
let stop = supply + step / 2

* The files hold the node voltages next to the sweep, because the read
* current through the forcing resistor moves the node off its source.
dc vq 0 $&stop $&step
wrdata butterfly_q.txt v(xcell.q) v(xcell.qb)
let points = length(v(xcell.q))
echo "butterfly_points = $&points"

* qb forced, same instance
alter rforce_q 1e12
alter rforce_qb 1
dc vqb 0 $&stop $&step
wrdata butterfly_qb.txt v(xcell.qb) v(xcell.q)
.endc

.end
