# sizes of the column periphery, chosen by hand and read by girsa netlist and girsa layout

# the four precharge devices are equal, so RBL and RBLR start a read from the same level
[sram10t_precharge]
MPBL = { w = 0.84, l = 0.15 }
MPBLB = { w = 0.84, l = 0.15 }
MPRBL = { w = 0.84, l = 0.15 }
MPRBLR = { w = 0.84, l = 0.15 }

# the input pair, the latch nfets and the long reset devices carry most of the offset, so all three are large
[sram10t_sense_amp]
MDUMA1 = { w = 1.68, l = 1 }
MINA1 = { w = 1.68, l = 1 }
MINB1 = { w = 1.68, l = 1 }
MDUMB1 = { w = 1.68, l = 1 }
MDUMB2 = { w = 1.68, l = 1 }
MINB2 = { w = 1.68, l = 1 }
MINA2 = { w = 1.68, l = 1 }
MDUMA2 = { w = 1.68, l = 1 }
MTAIL = { w = 1, l = 0.15, nf = 2 }
MLNA = { w = 1.68, l = 0.5 }
MLNB = { w = 1.68, l = 0.5 }
MLPA = { w = 1, l = 0.5 }
MLPB = { w = 1, l = 0.5 }
MROA = { w = 0.84, l = 1 }
MROB = { w = 0.84, l = 1 }
MRXA = { w = 0.42, l = 1 }
MRXB = { w = 0.42, l = 1 }
MQN = { w = 0.42, l = 0.15 }
MQP = { w = 0.84, l = 0.15 }
MBN = { w = 0.42, l = 0.15 }
MBP = { w = 0.84, l = 0.15 }

# the level of RBLR is set by MCAP against the load of a 16-row reference column and one sense amplifier input
[sram10t_reference]
MSHARE = { w = 0.84, l = 0.15 }
MEMPTY = { w = 0.42, l = 1 }
MCAP = { w = 1, l = 0.5 }
MREN = { w = 0.42, l = 0.15 }
MREP = { w = 0.84, l = 0.15 }
MPREN = { w = 0.42, l = 0.15 }
MPREP = { w = 0.84, l = 0.15 }
