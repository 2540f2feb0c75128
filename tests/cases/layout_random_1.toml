# test case: draw 1 of 300 random sizings on the layout grid, seed 1, with the pull-up MPR longer than the Q column
cell = "sram10t_cell"

[device]
MPL = { w = 1.31, l = 0.72 }
MNL = { w = 0.76, l = 0.44 }
MTL = { w = 1.175, l = 0.28 }
MPR = { w = 1.57, l = 0.555 }
MNR = { w = 0.455, l = 0.175 }
MTR = { w = 0.45, l = 0.98 }
MAL = { w = 1.11, l = 0.16 }
MAR = { w = 1.62, l = 0.635 }
MRS = { w = 1.295, l = 0.425 }
MRA = { w = 1.66, l = 0.69 }
