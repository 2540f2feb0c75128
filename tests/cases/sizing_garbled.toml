cell = "sram10t_cell"
[device
MPL = { w = 0.42 }
