* test case: sram10t_cell built of level-1 square-law devices with no body effect, for a check of the prediction
.subckt sram10t_cell BL BLB RBL LW RW WL RWL VDD VSS
MPL Q QB VDD VDD psquare w=0.42u l=0.15u
MNL Q QB TL VSS nsquare w=0.42u l=0.15u
MTL TL LW VSS VSS nsquare w=0.42u l=0.15u
MPR QB Q VDD VDD psquare w=0.42u l=0.15u
MNR QB Q TR VSS nsquare w=0.42u l=0.15u
MTR TR RW VSS VSS nsquare w=0.42u l=0.15u
MAL BL WL Q VSS nsquare w=0.42u l=0.15u
MAR BLB WL QB VSS nsquare w=0.42u l=0.15u
MRS RX Q TL VSS nsquare w=0.42u l=0.15u
MRA RBL RWL RX VSS nsquare w=0.42u l=0.15u
.model nsquare nmos level=1 vto=0.5 kp=300u gamma=0 lambda=0
.model psquare pmos level=1 vto=-0.5 kp=100u gamma=0 lambda=0
.ends
