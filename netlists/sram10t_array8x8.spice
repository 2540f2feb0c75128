* written by girsa netlist from design/sram10t.toml
.subckt sram10t_array8x8 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 LW0 LW1 LW2 LW3 LW4 LW5 LW6 LW7 RW0 RW1 RW2 RW3 RW4 RW5 RW6 RW7 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 VDD VSS
Xcell_0_0 BL0 BLB0 RBL0 LW0 RW0 WL0 RWL0 VDD VSS sram10t_cell
Xcell_0_1 BL1 BLB1 RBL1 LW1 RW1 WL0 RWL0 VDD VSS sram10t_cell
Xcell_0_2 BL2 BLB2 RBL2 LW2 RW2 WL0 RWL0 VDD VSS sram10t_cell
Xcell_0_3 BL3 BLB3 RBL3 LW3 RW3 WL0 RWL0 VDD VSS sram10t_cell
Xcell_0_4 BL4 BLB4 RBL4 LW4 RW4 WL0 RWL0 VDD VSS sram10t_cell
Xcell_0_5 BL5 BLB5 RBL5 LW5 RW5 WL0 RWL0 VDD VSS sram10t_cell
Xcell_0_6 BL6 BLB6 RBL6 LW6 RW6 WL0 RWL0 VDD VSS sram10t_cell
Xcell_0_7 BL7 BLB7 RBL7 LW7 RW7 WL0 RWL0 VDD VSS sram10t_cell
Xcell_1_0 BL0 BLB0 RBL0 LW0 RW0 WL1 RWL1 VDD VSS sram10t_cell
Xcell_1_1 BL1 BLB1 RBL1 LW1 RW1 WL1 RWL1 VDD VSS sram10t_cell
Xcell_1_2 BL2 BLB2 RBL2 LW2 RW2 WL1 RWL1 VDD VSS sram10t_cell
Xcell_1_3 BL3 BLB3 RBL3 LW3 RW3 WL1 RWL1 VDD VSS sram10t_cell
Xcell_1_4 BL4 BLB4 RBL4 LW4 RW4 WL1 RWL1 VDD VSS sram10t_cell
Xcell_1_5 BL5 BLB5 RBL5 LW5 RW5 WL1 RWL1 VDD VSS sram10t_cell
Xcell_1_6 BL6 BLB6 RBL6 LW6 RW6 WL1 RWL1 VDD VSS sram10t_cell
Xcell_1_7 BL7 BLB7 RBL7 LW7 RW7 WL1 RWL1 VDD VSS sram10t_cell
Xcell_2_0 BL0 BLB0 RBL0 LW0 RW0 WL2 RWL2 VDD VSS sram10t_cell
Xcell_2_1 BL1 BLB1 RBL1 LW1 RW1 WL2 RWL2 VDD VSS sram10t_cell
Xcell_2_2 BL2 BLB2 RBL2 LW2 RW2 WL2 RWL2 VDD VSS sram10t_cell
Xcell_2_3 BL3 BLB3 RBL3 LW3 RW3 WL2 RWL2 VDD VSS sram10t_cell
Xcell_2_4 BL4 BLB4 RBL4 LW4 RW4 WL2 RWL2 VDD VSS sram10t_cell
Xcell_2_5 BL5 BLB5 RBL5 LW5 RW5 WL2 RWL2 VDD VSS sram10t_cell
Xcell_2_6 BL6 BLB6 RBL6 LW6 RW6 WL2 RWL2 VDD VSS sram10t_cell
Xcell_2_7 BL7 BLB7 RBL7 LW7 RW7 WL2 RWL2 VDD VSS sram10t_cell
Xcell_3_0 BL0 BLB0 RBL0 LW0 RW0 WL3 RWL3 VDD VSS sram10t_cell
Xcell_3_1 BL1 BLB1 RBL1 LW1 RW1 WL3 RWL3 VDD VSS sram10t_cell
Xcell_3_2 BL2 BLB2 RBL2 LW2 RW2 WL3 RWL3 VDD VSS sram10t_cell
Xcell_3_3 BL3 BLB3 RBL3 LW3 RW3 WL3 RWL3 VDD VSS sram10t_cell
Xcell_3_4 BL4 BLB4 RBL4 LW4 RW4 WL3 RWL3 VDD VSS sram10t_cell
Xcell_3_5 BL5 BLB5 RBL5 LW5 RW5 WL3 RWL3 VDD VSS sram10t_cell
Xcell_3_6 BL6 BLB6 RBL6 LW6 RW6 WL3 RWL3 VDD VSS sram10t_cell
Xcell_3_7 BL7 BLB7 RBL7 LW7 RW7 WL3 RWL3 VDD VSS sram10t_cell
Xcell_4_0 BL0 BLB0 RBL0 LW0 RW0 WL4 RWL4 VDD VSS sram10t_cell
Xcell_4_1 BL1 BLB1 RBL1 LW1 RW1 WL4 RWL4 VDD VSS sram10t_cell
Xcell_4_2 BL2 BLB2 RBL2 LW2 RW2 WL4 RWL4 VDD VSS sram10t_cell
Xcell_4_3 BL3 BLB3 RBL3 LW3 RW3 WL4 RWL4 VDD VSS sram10t_cell
Xcell_4_4 BL4 BLB4 RBL4 LW4 RW4 WL4 RWL4 VDD VSS sram10t_cell
Xcell_4_5 BL5 BLB5 RBL5 LW5 RW5 WL4 RWL4 VDD VSS sram10t_cell
Xcell_4_6 BL6 BLB6 RBL6 LW6 RW6 WL4 RWL4 VDD VSS sram10t_cell
Xcell_4_7 BL7 BLB7 RBL7 LW7 RW7 WL4 RWL4 VDD VSS sram10t_cell
Xcell_5_0 BL0 BLB0 RBL0 LW0 RW0 WL5 RWL5 VDD VSS sram10t_cell
Xcell_5_1 BL1 BLB1 RBL1 LW1 RW1 WL5 RWL5 VDD VSS sram10t_cell
Xcell_5_2 BL2 BLB2 RBL2 LW2 RW2 WL5 RWL5 VDD VSS sram10t_cell
Xcell_5_3 BL3 BLB3 RBL3 LW3 RW3 WL5 RWL5 VDD VSS sram10t_cell
Xcell_5_4 BL4 BLB4 RBL4 LW4 RW4 WL5 RWL5 VDD VSS sram10t_cell
Xcell_5_5 BL5 BLB5 RBL5 LW5 RW5 WL5 RWL5 VDD VSS sram10t_cell
Xcell_5_6 BL6 BLB6 RBL6 LW6 RW6 WL5 RWL5 VDD VSS sram10t_cell
Xcell_5_7 BL7 BLB7 RBL7 LW7 RW7 WL5 RWL5 VDD VSS sram10t_cell
Xcell_6_0 BL0 BLB0 RBL0 LW0 RW0 WL6 RWL6 VDD VSS sram10t_cell
Xcell_6_1 BL1 BLB1 RBL1 LW1 RW1 WL6 RWL6 VDD VSS sram10t_cell
Xcell_6_2 BL2 BLB2 RBL2 LW2 RW2 WL6 RWL6 VDD VSS sram10t_cell
Xcell_6_3 BL3 BLB3 RBL3 LW3 RW3 WL6 RWL6 VDD VSS sram10t_cell
Xcell_6_4 BL4 BLB4 RBL4 LW4 RW4 WL6 RWL6 VDD VSS sram10t_cell
Xcell_6_5 BL5 BLB5 RBL5 LW5 RW5 WL6 RWL6 VDD VSS sram10t_cell
Xcell_6_6 BL6 BLB6 RBL6 LW6 RW6 WL6 RWL6 VDD VSS sram10t_cell
Xcell_6_7 BL7 BLB7 RBL7 LW7 RW7 WL6 RWL6 VDD VSS sram10t_cell
Xcell_7_0 BL0 BLB0 RBL0 LW0 RW0 WL7 RWL7 VDD VSS sram10t_cell
Xcell_7_1 BL1 BLB1 RBL1 LW1 RW1 WL7 RWL7 VDD VSS sram10t_cell
Xcell_7_2 BL2 BLB2 RBL2 LW2 RW2 WL7 RWL7 VDD VSS sram10t_cell
Xcell_7_3 BL3 BLB3 RBL3 LW3 RW3 WL7 RWL7 VDD VSS sram10t_cell
Xcell_7_4 BL4 BLB4 RBL4 LW4 RW4 WL7 RWL7 VDD VSS sram10t_cell
Xcell_7_5 BL5 BLB5 RBL5 LW5 RW5 WL7 RWL7 VDD VSS sram10t_cell
Xcell_7_6 BL6 BLB6 RBL6 LW6 RW6 WL7 RWL7 VDD VSS sram10t_cell
Xcell_7_7 BL7 BLB7 RBL7 LW7 RW7 WL7 RWL7 VDD VSS sram10t_cell
.ends
