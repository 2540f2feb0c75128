static write trip of sram10t_cell, both tails on
.param state=1
.param settle=20n ramp=200n

xdut bl blb rbl lw rw wl rwl vdd vss sram10t_cell
vdd vdd 0 {vdd}
vss vss 0 0
vrbl rbl 0 {vdd}
vlw lw 0 {vdd}
vrw rw 0 {vdd}
vwl wl 0 {vdd}
vrwl rwl 0 0

* the bitline on the side that holds 1 falls slowly enough to be a static sweep
vbl bl 0 pwl(0 {vdd} {settle} {vdd} {settle+ramp*state} {vdd*(1-state)})
vblb blb 0 pwl(0 {vdd} {settle} {vdd} {settle+ramp*(1-state)} {vdd*state})
.ic v(xdut.q)={state*vdd} v(xdut.qb)={(1-state)*vdd}

.control
set wr_vecnames
set wr_singlescale
tran 0.2n 220n
wrdata write0.txt v(bl) v(xdut.q) v(xdut.qb)

alterparam state=0
reset
tran 0.2n 220n
wrdata write1.txt v(blb) v(xdut.q) v(xdut.qb)
.endc
