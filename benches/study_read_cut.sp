read of a stored 1 while a write elsewhere in the column holds LW low
.param lw_level=1
.param cbitline=20f

xdut bl blb rbl lw rw wl rwl vdd vss sram10t_cell
vdd vdd 0 {vdd}
vss vss 0 0
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vlw lw 0 {vdd*lw_level}
vrw rw 0 {vdd}
vwl wl 0 0
vrwl rwl 0 pwl(0 0 0.1n 0 0.2n {vdd})
cbitline rbl 0 {cbitline}
.ic v(rbl)={vdd} v(xdut.q)={vdd} v(xdut.qb)=0

.control
tran 5p 1.15n
meas tran rbl_tails_on find v(rbl) at=1.15n
alterparam lw_level=0
reset
tran 5p 1.15n
meas tran rbl_tail_open find v(rbl) at=1.15n
.endc
