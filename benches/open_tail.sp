retention of a stored 0 in sram10t_cell while LW is low for a write elsewhere in the column
.param stop=50u
* a step of 1 ns puts the flip of the all-minimum cell within 1 ns of a run at 0.1 ns
.param maxstep=1n
.csparam stop={stop}
.csparam maxstep={maxstep}

xdut bl blb rbl lw rw wl rwl vdd vss sram10t_cell
vdd vdd 0 {vdd}
vss vss 0 0
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vrbl rbl 0 {vdd}
vlw lw 0 0
vrw rw 0 {vdd}
vwl wl 0 0
vrwl rwl 0 0

* wiring to ground on the internal nodes, from the extraction of the cell with every device at W 0.42 um, L 0.15 um
cq xdut.q 0 0.9f
cqb xdut.qb 0 0.8f
ctl xdut.tl 0 0.35f
ctr xdut.tr 0 0.65f
.ic v(xdut.q)=0 v(xdut.qb)={vdd}

.control
set wr_vecnames
set wr_singlescale
tran $&maxstep $&stop 0 $&maxstep
wrdata survival.txt v(vdd) v(xdut.q) v(xdut.qb) v(lw)
.endc
