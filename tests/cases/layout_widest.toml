# test case: every width at 1.68 um and every length at the minimum
cell = "sram10t_cell"

[device]
MPL = { w = 1.68, l = 0.15 }
MNL = { w = 1.68, l = 0.15 }
MTL = { w = 1.68, l = 0.15 }
MPR = { w = 1.68, l = 0.15 }
MNR = { w = 1.68, l = 0.15 }
MTR = { w = 1.68, l = 0.15 }
MAL = { w = 1.68, l = 0.15 }
MAR = { w = 1.68, l = 0.15 }
MRS = { w = 1.68, l = 0.15 }
MRA = { w = 1.68, l = 0.15 }
