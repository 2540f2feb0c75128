# test case: draw 53 of 300 random sizings on the layout grid, seed 1, with the pull-down MNL 20 nm short of the QB pad
cell = "sram10t_cell"

[device]
MPL = { w = 0.825, l = 0.64 }
MNL = { w = 1.505, l = 0.89 }
MTL = { w = 0.785, l = 0.4 }
MPR = { w = 0.93, l = 0.35 }
MNR = { w = 1.545, l = 0.975 }
MTR = { w = 0.61, l = 0.185 }
MAL = { w = 0.435, l = 0.645 }
MAR = { w = 0.605, l = 1 }
MRS = { w = 1.11, l = 0.22 }
MRA = { w = 1.14, l = 0.635 }
