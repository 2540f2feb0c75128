# test case: draw 114 of 300 random sizings on the layout grid, seed 1, with the pull-down MNL 60 nm short of the QB pad
cell = "sram10t_cell"

[device]
MPL = { w = 1.02, l = 0.205 }
MNL = { w = 1.165, l = 0.79 }
MTL = { w = 0.5, l = 0.87 }
MPR = { w = 0.925, l = 0.265 }
MNR = { w = 0.93, l = 0.805 }
MTR = { w = 1.495, l = 0.88 }
MAL = { w = 1.245, l = 0.535 }
MAR = { w = 0.92, l = 0.49 }
MRS = { w = 1.575, l = 0.6 }
MRA = { w = 1.02, l = 0.21 }
