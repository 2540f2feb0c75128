* An ideal 20 mV source in series with RBL, so that RBL must stand 20 mV above RBLR for the amplifier inside to see
* no difference. The amplifier is the schematic sram10t_sense_amp, included before this file.
.subckt offset_rbl_plus_20mv RBL RBLR SAE Q VDD VSS
vshift RBL RBL_INSIDE 0.02
xamp RBL_INSIDE RBLR SAE Q VDD VSS sram10t_sense_amp
.ends
