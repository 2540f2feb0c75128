read bitline swing of sram10t_col16 with one row holding 1 among fifteen 0s
.param tread=6.5n

xdut bl blb rbl rblr lw rw wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pre_n sae q vdd vss sram10t_col16
vdd vdd 0 {vdd}
vss vss 0 0
vrblr rblr 0 {vdd}
vsae sae 0 0

* every row written 0, then row 15 written 1, with the tail under the rising node open
vbl bl 0 pwl(0 0 2.5n 0 2.6n {vdd})
vblb blb 0 pwl(0 {vdd} 2.5n {vdd} 2.6n 0 4.5n 0 4.6n {vdd})
vrw rw 0 pwl(0 0 2n 0 2.1n {vdd})
vlw lw 0 pwl(0 {vdd} 2.6n {vdd} 2.7n 0 4.4n 0 4.5n {vdd})
vwl0 wl0 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
vwl1 wl1 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
vwl2 wl2 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
vwl3 wl3 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
vwl4 wl4 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
vwl5 wl5 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
vwl6 wl6 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
vwl7 wl7 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
vwl8 wl8 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
vwl9 wl9 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
vwl10 wl10 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
vwl11 wl11 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
vwl12 wl12 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
vwl13 wl13 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
vwl14 wl14 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
vwl15 wl15 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 2.7n 0 2.8n {vdd} 4.3n {vdd} 4.4n 0)

* precharge after the writes, then a read of row 15 with a 100 ps ramp
vpre pre_n 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 6n 0 6.1n {vdd})
vrwl15 rwl15 0 pwl(0 0 {tread} 0 {tread+100p} {vdd})
vrwl0 rwl0 0 0
vrwl1 rwl1 0 0
vrwl2 rwl2 0 0
vrwl3 rwl3 0 0
vrwl4 rwl4 0 0
vrwl5 rwl5 0 0
vrwl6 rwl6 0 0
vrwl7 rwl7 0 0
vrwl8 rwl8 0 0
vrwl9 rwl9 0 0
vrwl10 rwl10 0 0
vrwl11 rwl11 0 0
vrwl12 rwl12 0 0
vrwl13 rwl13 0 0
vrwl14 rwl14 0 0

.control
tran 5p 8n
let half = v(vdd)[0] / 2
meas tran crossing when v(rwl15)=$&half rise=1
let late = crossing + 1n
meas tran precharged find v(rbl) at=6.5n
meas tran after find v(rbl) at=$&late
let swing_mv = (precharged - after) * 1000
print swing_mv
.endc
