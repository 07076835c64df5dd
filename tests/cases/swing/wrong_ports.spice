* ns_mux2i_gdi_1 without its select port
.subckt ns_mux2i_gdi_1 Y A0 A1 VDD VSS
.ends ns_mux2i_gdi_1

.subckt sg13g2_inv_1 Y A VDD VSS
.ends sg13g2_inv_1
