static write trip of sram10t_cell, both tails on and with the tail under the rising node open
.param state=1
.param left=1
.param right=1
.param points=1000
.csparam supply={vdd}
.csparam points={points}

xdut bl blb rbl lw rw wl rwl vdd vss sram10t_cell
vdd vdd 0 {vdd}
vss vss 0 0
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vrbl rbl 0 {vdd}
vlw lw 0 {left*vdd}
vrw rw 0 {right*vdd}
vwl wl 0 {vdd}
vrwl rwl 0 0
.nodeset v(xdut.q)={state*vdd} v(xdut.qb)={(1-state)*vdd}

.control
set wr_vecnames
set wr_singlescale
let step = supply / points
let stop = -step / 2

* write 0, both tails on
dc vbl $&supply $&stop -$&step
wrdata write0.txt v(vdd) v(bl) v(xdut.q) v(xdut.qb) v(lw) v(rw)

* write 0, tail under qb open
alterparam right=0
reset
dc vbl $&supply $&stop -$&step
wrdata assist0.txt v(vdd) v(bl) v(xdut.q) v(xdut.qb) v(lw) v(rw)

* write 1, both tails on
alterparam state=0
alterparam right=1
reset
dc vblb $&supply $&stop -$&step
wrdata write1.txt v(vdd) v(blb) v(xdut.q) v(xdut.qb) v(lw) v(rw)

* write 1, tail under q open
alterparam left=0
reset
dc vblb $&supply $&stop -$&step
wrdata assist1.txt v(vdd) v(blb) v(xdut.q) v(xdut.qb) v(lw) v(rw)
.endc
