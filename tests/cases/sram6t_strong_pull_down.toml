# test case: 6T cell with pull-downs of W 1.0 um, the rest at the minimum size
cell = "sram6t_cell"

[device]
MPL = { w = 0.42, l = 0.15 }
MNL = { w = 1.0, l = 0.15 }
MPR = { w = 0.42, l = 0.15 }
MNR = { w = 1.0, l = 0.15 }
MAL = { w = 0.42, l = 0.15 }
MAR = { w = 0.42, l = 0.15 }
