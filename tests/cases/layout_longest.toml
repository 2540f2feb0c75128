# test case: every length at 1 um and every width at the minimum
cell = "sram10t_cell"

[device]
MPL = { w = 0.42, l = 1 }
MNL = { w = 0.42, l = 1 }
MTL = { w = 0.42, l = 1 }
MPR = { w = 0.42, l = 1 }
MNR = { w = 0.42, l = 1 }
MTR = { w = 0.42, l = 1 }
MAL = { w = 0.42, l = 1 }
MAR = { w = 0.42, l = 1 }
MRS = { w = 0.42, l = 1 }
MRA = { w = 0.42, l = 1 }
