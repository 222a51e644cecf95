.subckt tiny VDD VSS A C1 C0 Q
Xc0 n6 A VDD VSS sg13g2_inv_1
Xc1 Q C1 d_in C0 VDD VSS sg13g2_dfrbpq_1
Xu_nand d_in n6 VDD VDD VSS sg13g2_nand2_1
.ends tiny
