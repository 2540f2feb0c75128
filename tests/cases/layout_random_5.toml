# test case: draw 5 of 300 random sizings on the layout grid, seed 1, with the pull-down MNL longer than the QB column and narrower than its strip
cell = "sram10t_cell"

[device]
MPL = { w = 0.555, l = 0.355 }
MNL = { w = 1.085, l = 0.65 }
MTL = { w = 0.89, l = 0.775 }
MPR = { w = 1.355, l = 0.185 }
MNR = { w = 1.02, l = 0.205 }
MTR = { w = 0.81, l = 0.935 }
MAL = { w = 1.175, l = 0.89 }
MAR = { w = 0.92, l = 0.975 }
MRS = { w = 0.635, l = 0.365 }
MRA = { w = 1.06, l = 0.44 }
