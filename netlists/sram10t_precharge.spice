* written by girsa netlist from design/column.toml
.subckt sram10t_precharge BL BLB RBL RBLR PRE_N VDD VSS
XMPBL BL PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMPBLB BLB PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMPRBL RBL PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMPRBLR RBLR PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
