# test case: a sizing of a cell that GIRSA does not know
cell = "sram8t_cell"

[device]
MPL = { w = 0.42, l = 0.15 }
MNL = { w = 0.42, l = 0.15 }
MTL = { w = 0.42, l = 0.15 }
MPR = { w = 0.42, l = 0.15 }
MNR = { w = 0.42, l = 0.15 }
MTR = { w = 0.42, l = 0.15 }
MAL = { w = 0.42, l = 0.15 }
MAR = { w = 0.42, l = 0.15 }
MRS = { w = 0.42, l = 0.15 }
MRA = { w = 0.42, l = 0.15 }
