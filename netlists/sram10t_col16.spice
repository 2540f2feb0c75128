* written by girsa netlist from design/column.toml
.subckt sram10t_col16 BL BLB RBL RBLR LW RW WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 PRE_N SAE Q VDD VSS
Xrow0 BL BLB RBL LW RW WL0 RWL0 VDD VSS sram10t_cell
Xrow1 BL BLB RBL LW RW WL1 RWL1 VDD VSS sram10t_cell
Xrow2 BL BLB RBL LW RW WL2 RWL2 VDD VSS sram10t_cell
Xrow3 BL BLB RBL LW RW WL3 RWL3 VDD VSS sram10t_cell
Xrow4 BL BLB RBL LW RW WL4 RWL4 VDD VSS sram10t_cell
Xrow5 BL BLB RBL LW RW WL5 RWL5 VDD VSS sram10t_cell
Xrow6 BL BLB RBL LW RW WL6 RWL6 VDD VSS sram10t_cell
Xrow7 BL BLB RBL LW RW WL7 RWL7 VDD VSS sram10t_cell
Xrow8 BL BLB RBL LW RW WL8 RWL8 VDD VSS sram10t_cell
Xrow9 BL BLB RBL LW RW WL9 RWL9 VDD VSS sram10t_cell
Xrow10 BL BLB RBL LW RW WL10 RWL10 VDD VSS sram10t_cell
Xrow11 BL BLB RBL LW RW WL11 RWL11 VDD VSS sram10t_cell
Xrow12 BL BLB RBL LW RW WL12 RWL12 VDD VSS sram10t_cell
Xrow13 BL BLB RBL LW RW WL13 RWL13 VDD VSS sram10t_cell
Xrow14 BL BLB RBL LW RW WL14 RWL14 VDD VSS sram10t_cell
Xrow15 BL BLB RBL LW RW WL15 RWL15 VDD VSS sram10t_cell
Xprecharge BL BLB RBL RBLR PRE_N VDD VSS sram10t_precharge
Xsense RBL RBLR SAE Q VDD VSS sram10t_sense_amp
.ends
