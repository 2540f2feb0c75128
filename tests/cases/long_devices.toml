# test case: every device at 1 um length, where a bitline ramp of some hundred nanoseconds lags the static trip
cell = "sram10t_cell"

[device]
MPL = { w = 0.42, l = 1.0 }
MNL = { w = 0.42, l = 1.0 }
MTL = { w = 0.42, l = 1.0 }
MPR = { w = 0.42, l = 1.0 }
MNR = { w = 0.42, l = 1.0 }
MTR = { w = 0.42, l = 1.0 }
MAL = { w = 0.42, l = 1.0 }
MAR = { w = 0.42, l = 1.0 }
MRS = { w = 0.42, l = 1.0 }
MRA = { w = 0.42, l = 1.0 }
