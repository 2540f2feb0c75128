# test case: unequal sizes off the tenth of a micron, one 5 nm short of the widest and one 5 nm short of the longest
cell = "sram10t_cell"

[device]
MPL = { w = 0.42, l = 0.155 }
MNL = { w = 0.655, l = 0.15 }
MTL = { w = 1.675, l = 0.155 }
MPR = { w = 0.425, l = 0.165 }
MNR = { w = 0.665, l = 0.17 }
MTR = { w = 1.225, l = 0.175 }
MAL = { w = 0.475, l = 0.155 }
MAR = { w = 0.48, l = 0.16 }
MRS = { w = 0.835, l = 0.185 }
MRA = { w = 0.625, l = 0.995 }
