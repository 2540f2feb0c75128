# test case: a long left tail and a wide left pull-up, so that the two directions of a write trip and rise apart
cell = "sram10t_cell"

[device]
MPL = { w = 0.84, l = 0.15 }
MNL = { w = 0.42, l = 0.15 }
MTL = { w = 0.42, l = 1.0 }
MPR = { w = 0.42, l = 0.15 }
MNR = { w = 0.42, l = 0.15 }
MTR = { w = 0.42, l = 0.15 }
MAL = { w = 0.42, l = 0.15 }
MAR = { w = 0.42, l = 0.15 }
MRS = { w = 0.42, l = 0.15 }
MRA = { w = 0.42, l = 0.15 }
