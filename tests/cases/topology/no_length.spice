* a device without its gate length
.subckt ns_mux2i_gdi_1 Y A0 A1 S VDD VSS
XP0 node S A0 VDD sg13_lv_pmos w=0.74u ng=1 m=1
.ends ns_mux2i_gdi_1
