# test case: draw 91 of 300 random sizings on the layout grid, seed 1, with both MNL and MPR longer than their columns
cell = "sram10t_cell"

[device]
MPL = { w = 1.105, l = 0.16 }
MNL = { w = 1.595, l = 0.97 }
MTL = { w = 0.585, l = 0.635 }
MPR = { w = 1.375, l = 0.865 }
MNR = { w = 1.625, l = 0.275 }
MTR = { w = 1.005, l = 0.185 }
MAL = { w = 1.415, l = 0.7 }
MAR = { w = 1.185, l = 0.69 }
MRS = { w = 0.77, l = 0.62 }
MRA = { w = 0.94, l = 0.665 }
