hold leakage of sram6t_cell from the supply and the precharged bitlines
.param state=0

xdut bl blb wl vdd vss sram6t_cell
vdd vdd 0 {vdd}
vss vss 0 0
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vwl wl 0 0
.nodeset v(xdut.q)={state*vdd} v(xdut.qb)={(1-state)*vdd}

.control
set wr_vecnames
set wr_singlescale
op
wrdata leak0.txt v(vdd) v(xdut.q) v(xdut.qb) i(vdd) i(vbl) i(vblb)

alterparam state=1
reset
op
wrdata leak1.txt v(vdd) v(xdut.q) v(xdut.qb) i(vdd) i(vbl) i(vblb)
.endc
