# test case: the sense amplifier's table left out
[sram10t_precharge]
MPBL = { w = 0.84, l = 0.15 }
MPBLB = { w = 0.84, l = 0.15 }
MPRBL = { w = 0.84, l = 0.15 }
MPRBLR = { w = 0.84, l = 0.15 }

[sram10t_reference]
MSHARE = { w = 0.42, l = 0.15 }
MEMPTY = { w = 0.42, l = 0.15 }
MCAP = { w = 1.28, l = 0.5 }
MPREN = { w = 0.42, l = 0.15 }
MPREP = { w = 0.84, l = 0.15 }
