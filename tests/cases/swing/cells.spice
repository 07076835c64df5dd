* ports only; the deck generator reads the .subckt lines
.subckt ns_mux2i_gdi_1 Y A0 A1
+ S VDD VSS
.ends ns_mux2i_gdi_1

.subckt sg13g2_inv_1 A Y VSS VDD
.ends sg13g2_inv_1
