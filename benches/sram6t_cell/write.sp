static write trip of sram6t_cell
.param state=1
.param points=1000
.csparam supply={vdd}
.csparam points={points}

xdut bl blb wl vdd vss sram6t_cell
vdd vdd 0 {vdd}
vss vss 0 0
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vwl wl 0 {vdd}
.nodeset v(xdut.q)={state*vdd} v(xdut.qb)={(1-state)*vdd}

.control
set wr_vecnames
set wr_singlescale
let step = supply / points
let stop = -step / 2
dc vbl $&supply $&stop -$&step
wrdata write0.txt v(vdd) v(bl) v(xdut.q) v(xdut.qb)

alterparam state=0
reset
dc vblb $&supply $&stop -$&step
wrdata write1.txt v(vdd) v(blb) v(xdut.q) v(xdut.qb)
.endc
