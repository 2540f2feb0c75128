* written by girsa netlist from design/sram10t.toml
.subckt sram10t_cell BL BLB RBL LW RW WL RWL VDD VSS
XMPL Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.28
XMNL Q QB TL VSS sky130_fd_pr__nfet_01v8 w=0.44 l=0.15
XMTL TL LW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPR QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.28
XMNR QB Q TR VSS sky130_fd_pr__nfet_01v8 w=0.44 l=0.15
XMTR TR RW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMAL BL WL Q VSS sky130_fd_pr__nfet_01v8 w=0.44 l=0.15
XMAR BLB WL QB VSS sky130_fd_pr__nfet_01v8 w=0.44 l=0.15
XMRS RX Q TL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMRA RBL RWL RX VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
