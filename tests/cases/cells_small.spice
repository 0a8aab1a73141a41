* three cells in the kit's port order (supplies last), bodies left out
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
.subckt sg13g2_tielo L_LO VDD
+ VSS
.ends
