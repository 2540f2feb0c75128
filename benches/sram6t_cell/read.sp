read butterfly of sram6t_cell, word line high with both bitlines held at the supply
.param points=1000
.csparam supply={vdd}
.csparam points={points}

xdut bl blb wl vdd vss sram6t_cell
vdd vdd 0 {vdd}
vss vss 0 0
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vwl wl 0 {vdd}

* each node is forced through a switch resistor that is closed for its own sweep only
vq forceq 0 0
vqb forceqb 0 0
rq forceq xdut.q 1e15
rqb forceqb xdut.qb 1e15

.control
set wr_vecnames
set wr_singlescale
let step = supply / points
* half a step past the supply, as the sum of the steps can fall one short of it
let stop = supply + step / 2

alter rq = 1e-3
dc vq 0 $&stop $&step
wrdata right.txt v(vdd) v(xdut.q) v(xdut.qb)

alter rq = 1e15
alter rqb = 1e-3
dc vqb 0 $&stop $&step
wrdata left.txt v(vdd) v(xdut.q) v(xdut.qb)
.endc
