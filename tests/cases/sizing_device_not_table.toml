# test case: device given as a number instead of a table
cell = "sram10t_cell"
device = 3
