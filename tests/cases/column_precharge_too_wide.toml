# test case: MPBL 5 nm wider than the n-well of the precharge leaves at the pitch of the committed bit cell
[sram10t_precharge]
MPBL = { w = 1.415, l = 0.15 }
MPBLB = { w = 0.84, l = 0.15 }
MPRBL = { w = 0.84, l = 0.15 }
MPRBLR = { w = 0.84, l = 0.15 }

# the input pair, the latch nfets and the long reset devices carry most of the offset, so all three are large
[sram10t_sense_amp]
MDUMA1 = { w = 1.68, l = 0.5 }
MINA1 = { w = 1.68, l = 0.5 }
MINB1 = { w = 1.68, l = 0.5 }
MDUMB1 = { w = 1.68, l = 0.5 }
MDUMB2 = { w = 1.68, l = 0.5 }
MINB2 = { w = 1.68, l = 0.5 }
MINA2 = { w = 1.68, l = 0.5 }
MDUMA2 = { w = 1.68, l = 0.5 }
MTAIL = { w = 1, l = 0.15 }
MLNA = { w = 1.68, l = 0.5 }
MLNB = { w = 1.68, l = 0.5 }
MLPA = { w = 1, l = 0.5 }
MLPB = { w = 1, l = 0.5 }
MROA = { w = 0.42, l = 1 }
MROB = { w = 0.42, l = 1 }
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
