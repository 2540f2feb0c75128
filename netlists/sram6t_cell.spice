* written by girsa netlist from design/sram6t.toml
.subckt sram6t_cell BL BLB WL VDD VSS
XMPL Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.175
XMNL Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPR QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.175
XMNR QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMAL BL WL Q VSS sky130_fd_pr__nfet_01v8 w=0.445 l=0.15
XMAR BLB WL QB VSS sky130_fd_pr__nfet_01v8 w=0.445 l=0.15
.ends
