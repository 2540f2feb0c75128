# test case: every device of the 6T cell at the minimum size
cell = "sram6t_cell"

[device]
MPL = { w = 0.42, l = 0.15 }
MNL = { w = 0.42, l = 0.15 }
MPR = { w = 0.42, l = 0.15 }
MNR = { w = 0.42, l = 0.15 }
MAL = { w = 0.42, l = 0.15 }
MAR = { w = 0.42, l = 0.15 }
