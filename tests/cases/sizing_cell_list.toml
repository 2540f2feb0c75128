# test case: a cell name that is a list
cell = ["sram10t_cell"]

[device]
MPL = { w = 0.42, l = 0.15 }
