* The source of offset_rbl_plus_20mv.spice reversed, so that RBL must stand 20 mV below RBLR.
.subckt offset_rbl_minus_20mv RBL RBLR SAE Q VDD VSS
vshift RBL_INSIDE RBL 0.02
xamp RBL_INSIDE RBLR SAE Q VDD VSS sram10t_sense_amp
.ends
