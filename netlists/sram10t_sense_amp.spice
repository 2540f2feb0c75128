* written by girsa netlist from design/column.toml
.subckt sram10t_sense_amp RBL RBLR SAE Q VDD VSS
XMDUMA1 XA VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=1
XMINA1 XA RBL TAIL VSS sky130_fd_pr__nfet_01v8 w=1.68 l=1
XMINB1 XB RBLR TAIL VSS sky130_fd_pr__nfet_01v8 w=1.68 l=1
XMDUMB1 XB VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=1
XMDUMB2 XB VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=1
XMINB2 XB RBLR TAIL VSS sky130_fd_pr__nfet_01v8 w=1.68 l=1
XMINA2 XA RBL TAIL VSS sky130_fd_pr__nfet_01v8 w=1.68 l=1
XMDUMA2 XA VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=1
XMTAIL TAIL SAE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMLNA OUTA OUTB XA VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.5
XMLNB OUTB OUTA XB VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.5
XMLPA OUTA OUTB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5
XMLPB OUTB OUTA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5
XMROA OUTA SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1
XMROB OUTB SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1
XMRXA XA SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1
XMRXB XB SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1
XMQN Q OUTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMQP Q OUTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMBN QB OUTA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMBP QB OUTA VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
