# test case: draw 292 of 300 random sizings on the layout grid, seed 1, with MNL longer than the QB column and MPR reaching 5 nm past the Q column
cell = "sram10t_cell"

[device]
MPL = { w = 1.12, l = 0.225 }
MNL = { w = 1.51, l = 0.735 }
MTL = { w = 0.465, l = 0.96 }
MPR = { w = 0.82, l = 0.545 }
MNR = { w = 1.605, l = 0.53 }
MTR = { w = 1.28, l = 0.645 }
MAL = { w = 0.81, l = 0.64 }
MAR = { w = 1.035, l = 0.525 }
MRS = { w = 1.28, l = 0.3 }
MRA = { w = 1.165, l = 0.98 }
