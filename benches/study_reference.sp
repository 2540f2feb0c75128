read bitline difference against the reference under the fixed-level and the replica-timed schemes
* written by benches/study_reference.py
.param state=1
.param tpre=1n
.param trwl=1.2n
* wiring and junctions of 16 rows, from the extracted bit cell, since the column is simulated as a schematic
.param cline=24f

.include $ROOT/netlists/sram10t_reference.spice

* a reference column: cells whose read word lines are tied low
.subckt reference_column rbl vdd vss
x0 vdd vdd rbl vdd vdd vss vss vdd vss sram10t_cell
x1 vdd vdd rbl vdd vdd vss vss vdd vss sram10t_cell
x2 vdd vdd rbl vdd vdd vss vss vdd vss sram10t_cell
x3 vdd vdd rbl vdd vdd vss vss vdd vss sram10t_cell
x4 vdd vdd rbl vdd vdd vss vss vdd vss sram10t_cell
x5 vdd vdd rbl vdd vdd vss vss vdd vss sram10t_cell
x6 vdd vdd rbl vdd vdd vss vss vdd vss sram10t_cell
x7 vdd vdd rbl vdd vdd vss vss vdd vss sram10t_cell
x8 vdd vdd rbl vdd vdd vss vss vdd vss sram10t_cell
x9 vdd vdd rbl vdd vdd vss vss vdd vss sram10t_cell
x10 vdd vdd rbl vdd vdd vss vss vdd vss sram10t_cell
x11 vdd vdd rbl vdd vdd vss vss vdd vss sram10t_cell
x12 vdd vdd rbl vdd vdd vss vss vdd vss sram10t_cell
x13 vdd vdd rbl vdd vdd vss vss vdd vss sram10t_cell
x14 vdd vdd rbl vdd vdd vss vss vdd vss sram10t_cell
x15 vdd vdd rbl vdd vdd vss vss vdd vss sram10t_cell
.ends

* two cell-sized read stacks in series, for about half the cell current
.subckt half_stack top gate vdd vss
xaccess1 top gate n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xstack1 n1 vdd n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xaccess2 n2 gate n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xstack2 n3 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

.subckt full_stack top gate vdd vss
xaccess top gate n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xstack n1 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

vdd vdd 0 {vdd}
vss vss 0 0
vlow low 0 0
vpre pre_n 0 pwl(0 0 {tpre} 0 {tpre+100p} {vdd})
vrwl rwl 0 pwl(0 0 {trwl} 0 {trwl+100p} {vdd})
vre re 0 pwl(0 0 {trwl} 0 {trwl+100p} {vdd})

* fixed level: RBLR shares its charge with the reference block when RE rises
xfixed vdd vdd rbl_fixed rblr_fixed vdd vdd low low low low low low low low low low low low low low low low rwl low low low low low low low low low low low low low low low pre_n low q_fixed vdd vss sram10t_col16
xfixed_line rblr_fixed vdd vss reference_column
xshare rblr_fixed re pre_n vdd vss sram10t_reference
cfixed rbl_fixed vss {cline}
cfixed_line rblr_fixed vss {cline}

* replica-timed: RBLR falls at half the cell current, and a replica bitline of two stacks fires SAE
xreplica vdd vdd rbl_replica rblr_replica vdd vdd low low low low low low low low low low low low low low low low rwl low low low low low low low low low low low low low low low pre_n low q_replica vdd vss sram10t_col16
xreplica_line rblr_replica vdd vss reference_column
xhalf rblr_replica re vdd vss half_stack
creplica rbl_replica vss {cline}
creplica_line rblr_replica vss {cline}
ctiming timing vss {cline}
xtiming_line timing vdd vss reference_column
xtiming_precharge timing pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xtiming0 timing re vdd vss full_stack
xtiming1 timing re vdd vss full_stack
xdetect_p sae timing vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xdetect_n sae timing vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

.ic v(xfixed.xrow0.q)={state*vdd} v(xfixed.xrow0.qb)={(1-state)*vdd}
.ic v(xfixed.xrow1.q)={(1-state)*vdd} v(xfixed.xrow1.qb)={state*vdd}
.ic v(xfixed.xrow2.q)={(1-state)*vdd} v(xfixed.xrow2.qb)={state*vdd}
.ic v(xfixed.xrow3.q)={(1-state)*vdd} v(xfixed.xrow3.qb)={state*vdd}
.ic v(xfixed.xrow4.q)={(1-state)*vdd} v(xfixed.xrow4.qb)={state*vdd}
.ic v(xfixed.xrow5.q)={(1-state)*vdd} v(xfixed.xrow5.qb)={state*vdd}
.ic v(xfixed.xrow6.q)={(1-state)*vdd} v(xfixed.xrow6.qb)={state*vdd}
.ic v(xfixed.xrow7.q)={(1-state)*vdd} v(xfixed.xrow7.qb)={state*vdd}
.ic v(xfixed.xrow8.q)={(1-state)*vdd} v(xfixed.xrow8.qb)={state*vdd}
.ic v(xfixed.xrow9.q)={(1-state)*vdd} v(xfixed.xrow9.qb)={state*vdd}
.ic v(xfixed.xrow10.q)={(1-state)*vdd} v(xfixed.xrow10.qb)={state*vdd}
.ic v(xfixed.xrow11.q)={(1-state)*vdd} v(xfixed.xrow11.qb)={state*vdd}
.ic v(xfixed.xrow12.q)={(1-state)*vdd} v(xfixed.xrow12.qb)={state*vdd}
.ic v(xfixed.xrow13.q)={(1-state)*vdd} v(xfixed.xrow13.qb)={state*vdd}
.ic v(xfixed.xrow14.q)={(1-state)*vdd} v(xfixed.xrow14.qb)={state*vdd}
.ic v(xfixed.xrow15.q)={(1-state)*vdd} v(xfixed.xrow15.qb)={state*vdd}
.ic v(xfixed_line.x0.q)={vdd} v(xfixed_line.x0.qb)=0
.ic v(xfixed_line.x1.q)={vdd} v(xfixed_line.x1.qb)=0
.ic v(xfixed_line.x2.q)={vdd} v(xfixed_line.x2.qb)=0
.ic v(xfixed_line.x3.q)={vdd} v(xfixed_line.x3.qb)=0
.ic v(xfixed_line.x4.q)={vdd} v(xfixed_line.x4.qb)=0
.ic v(xfixed_line.x5.q)={vdd} v(xfixed_line.x5.qb)=0
.ic v(xfixed_line.x6.q)={vdd} v(xfixed_line.x6.qb)=0
.ic v(xfixed_line.x7.q)={vdd} v(xfixed_line.x7.qb)=0
.ic v(xfixed_line.x8.q)={vdd} v(xfixed_line.x8.qb)=0
.ic v(xfixed_line.x9.q)={vdd} v(xfixed_line.x9.qb)=0
.ic v(xfixed_line.x10.q)={vdd} v(xfixed_line.x10.qb)=0
.ic v(xfixed_line.x11.q)={vdd} v(xfixed_line.x11.qb)=0
.ic v(xfixed_line.x12.q)={vdd} v(xfixed_line.x12.qb)=0
.ic v(xfixed_line.x13.q)={vdd} v(xfixed_line.x13.qb)=0
.ic v(xfixed_line.x14.q)={vdd} v(xfixed_line.x14.qb)=0
.ic v(xfixed_line.x15.q)={vdd} v(xfixed_line.x15.qb)=0
.ic v(xreplica.xrow0.q)={state*vdd} v(xreplica.xrow0.qb)={(1-state)*vdd}
.ic v(xreplica.xrow1.q)={(1-state)*vdd} v(xreplica.xrow1.qb)={state*vdd}
.ic v(xreplica.xrow2.q)={(1-state)*vdd} v(xreplica.xrow2.qb)={state*vdd}
.ic v(xreplica.xrow3.q)={(1-state)*vdd} v(xreplica.xrow3.qb)={state*vdd}
.ic v(xreplica.xrow4.q)={(1-state)*vdd} v(xreplica.xrow4.qb)={state*vdd}
.ic v(xreplica.xrow5.q)={(1-state)*vdd} v(xreplica.xrow5.qb)={state*vdd}
.ic v(xreplica.xrow6.q)={(1-state)*vdd} v(xreplica.xrow6.qb)={state*vdd}
.ic v(xreplica.xrow7.q)={(1-state)*vdd} v(xreplica.xrow7.qb)={state*vdd}
.ic v(xreplica.xrow8.q)={(1-state)*vdd} v(xreplica.xrow8.qb)={state*vdd}
.ic v(xreplica.xrow9.q)={(1-state)*vdd} v(xreplica.xrow9.qb)={state*vdd}
.ic v(xreplica.xrow10.q)={(1-state)*vdd} v(xreplica.xrow10.qb)={state*vdd}
.ic v(xreplica.xrow11.q)={(1-state)*vdd} v(xreplica.xrow11.qb)={state*vdd}
.ic v(xreplica.xrow12.q)={(1-state)*vdd} v(xreplica.xrow12.qb)={state*vdd}
.ic v(xreplica.xrow13.q)={(1-state)*vdd} v(xreplica.xrow13.qb)={state*vdd}
.ic v(xreplica.xrow14.q)={(1-state)*vdd} v(xreplica.xrow14.qb)={state*vdd}
.ic v(xreplica.xrow15.q)={(1-state)*vdd} v(xreplica.xrow15.qb)={state*vdd}
.ic v(xreplica_line.x0.q)={vdd} v(xreplica_line.x0.qb)=0
.ic v(xreplica_line.x1.q)={vdd} v(xreplica_line.x1.qb)=0
.ic v(xreplica_line.x2.q)={vdd} v(xreplica_line.x2.qb)=0
.ic v(xreplica_line.x3.q)={vdd} v(xreplica_line.x3.qb)=0
.ic v(xreplica_line.x4.q)={vdd} v(xreplica_line.x4.qb)=0
.ic v(xreplica_line.x5.q)={vdd} v(xreplica_line.x5.qb)=0
.ic v(xreplica_line.x6.q)={vdd} v(xreplica_line.x6.qb)=0
.ic v(xreplica_line.x7.q)={vdd} v(xreplica_line.x7.qb)=0
.ic v(xreplica_line.x8.q)={vdd} v(xreplica_line.x8.qb)=0
.ic v(xreplica_line.x9.q)={vdd} v(xreplica_line.x9.qb)=0
.ic v(xreplica_line.x10.q)={vdd} v(xreplica_line.x10.qb)=0
.ic v(xreplica_line.x11.q)={vdd} v(xreplica_line.x11.qb)=0
.ic v(xreplica_line.x12.q)={vdd} v(xreplica_line.x12.qb)=0
.ic v(xreplica_line.x13.q)={vdd} v(xreplica_line.x13.qb)=0
.ic v(xreplica_line.x14.q)={vdd} v(xreplica_line.x14.qb)=0
.ic v(xreplica_line.x15.q)={vdd} v(xreplica_line.x15.qb)=0
.ic v(timing)={vdd}

.control
set wr_vecnames
set wr_singlescale
tran 5p 60n
wrdata read1.txt v(rwl) v(rbl_fixed) v(rblr_fixed) v(rbl_replica) v(rblr_replica) v(sae)
let half = v(vdd)[0] / 2
meas tran rwl_half when v(rwl)=$&half rise=1
let one_difference = v(rblr_fixed) - v(rbl_fixed)
meas tran one_at when one_difference=0.05 rise=1
let check_one_ns = (one_at - rwl_half) * 1e9
print check_one_ns
alterparam state=0
reset
tran 5p 60n
wrdata read0.txt v(rwl) v(rbl_fixed) v(rblr_fixed) v(rbl_replica) v(rblr_replica) v(sae)
let half = v(vdd)[0] / 2
meas tran rwl_half when v(rwl)=$&half rise=1
let zero_difference = v(rbl_fixed) - v(rblr_fixed)
meas tran zero_at when zero_difference=0.05 rise=1
let check_zero_ns = (zero_at - rwl_half) * 1e9
print check_zero_ns
.endc
