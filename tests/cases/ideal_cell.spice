* The deck that includes this file sets ideal_gain and the switching points ideal_right (inverter driving QB) and
* ideal_left (inverter driving Q) as fractions of the supply. Each output sits behind 10 kilohms so that the bench's
* force resistors of 1 milliohm win without a fight.
.subckt sram10t_cell BL BLB RBL LW RW WL RWL VDD VSS
bright driveqb VSS v = v(VDD, VSS) / 2 * (1 - tanh({ideal_gain} * (v(Q, VSS) / v(VDD, VSS) - {ideal_right})))
rright driveqb QB 10k
bleft driveq VSS v = v(VDD, VSS) / 2 * (1 - tanh({ideal_gain} * (v(QB, VSS) / v(VDD, VSS) - {ideal_left})))
rleft driveq Q 10k
.ends
