read bitline left floating through unselected cells while a 0 is read
.param ones=7
.param cbitline=10f

* x1 is read and stores 0; x2 to x8 store 1 where their index is at most ones + 1
xcell1 bl blb rbl vdd vdd rwl1 vss vdd vss sram10t_cell
xcell2 bl blb rbl vdd vdd rwl0 vss vdd vss sram10t_cell
xcell3 bl blb rbl vdd vdd rwl0 vss vdd vss sram10t_cell
xcell4 bl blb rbl vdd vdd rwl0 vss vdd vss sram10t_cell
xcell5 bl blb rbl vdd vdd rwl0 vss vdd vss sram10t_cell
xcell6 bl blb rbl vdd vdd rwl0 vss vdd vss sram10t_cell
xcell7 bl blb rbl vdd vdd rwl0 vss vdd vss sram10t_cell
xcell8 bl blb rbl vdd vdd rwl0 vss vdd vss sram10t_cell
vdd vdd 0 {vdd}
vss vss 0 0
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vrwl0 rwl0 0 0
vrwl1 rwl1 0 {vdd}
cbitline rbl 0 {cbitline}
.ic v(rbl)={vdd} v(xcell1.q)=0 v(xcell1.qb)={vdd}
.ic v(xcell2.q)={vdd*(ones>=1)} v(xcell2.qb)={vdd*(ones<1)} v(xcell3.q)={vdd*(ones>=2)} v(xcell3.qb)={vdd*(ones<2)}
.ic v(xcell4.q)={vdd*(ones>=3)} v(xcell4.qb)={vdd*(ones<3)} v(xcell5.q)={vdd*(ones>=4)} v(xcell5.qb)={vdd*(ones<4)}
.ic v(xcell6.q)={vdd*(ones>=5)} v(xcell6.qb)={vdd*(ones<5)} v(xcell7.q)={vdd*(ones>=6)} v(xcell7.qb)={vdd*(ones<6)}
.ic v(xcell8.q)={vdd*(ones>=7)} v(xcell8.qb)={vdd*(ones<7)}

.control
tran 10p 10n
meas tran rbl_seven_ones find v(rbl) at=10n
alterparam ones=4
reset
tran 10p 10n
meas tran rbl_four_ones find v(rbl) at=10n
.endc
