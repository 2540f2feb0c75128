* written by girsa netlist from design/column.toml
.subckt sram10t_reference RBLR RE PRE_N VDD VSS
XMSHARE RBLR RE_N CS VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMEMPTY CS PRE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
XMCAP VSS CS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5
XMREN RE_N RE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMREP RE_N RE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMPREN PRE PRE_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPREP PRE PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
