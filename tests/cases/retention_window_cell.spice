* Both inverters switch at half the supply with a gain of 20, except that while 0.5 V < VDD < 0.9 V the inverter
* driving Q switches at 1.5 times the supply, past the rail, so that Q stays high and the cell has a single stable
* state. Each output sits behind 10 kilohms so that the bench's force resistors of 1 milliohm win without a fight.
.subckt sram10t_cell BL BLB RBL LW RW WL RWL VDD VSS
bright driveqb VSS v = v(VDD, VSS) / 2 * (1 - tanh(20 * (v(Q, VSS) / v(VDD, VSS) - 0.5)))
rright driveqb QB 10k
bleft driveq VSS v = v(VDD, VSS) / 2 * (1 - tanh(20 * (v(QB, VSS) / v(VDD, VSS) - (v(VDD, VSS) > 0.5 && v(VDD, VSS) < 0.9 ? 1.5 : 0.5))))
rleft driveq Q 10k
.ends
