# test case: draw 276 of 300 random sizings on the layout grid, seed 1, with the pull-up MPR longer than the Q column, with long access devices
cell = "sram10t_cell"

[device]
MPL = { w = 0.995, l = 0.39 }
MNL = { w = 1.56, l = 0.66 }
MTL = { w = 1.01, l = 0.255 }
MPR = { w = 1.515, l = 0.65 }
MNR = { w = 0.885, l = 0.16 }
MTR = { w = 0.78, l = 0.42 }
MAL = { w = 1.165, l = 0.605 }
MAR = { w = 0.895, l = 0.95 }
MRS = { w = 0.425, l = 0.27 }
MRA = { w = 0.99, l = 0.665 }
