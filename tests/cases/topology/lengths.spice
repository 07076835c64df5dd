* lengths in metres
.subckt ns_mux2i_gdi_1 Y A0 A1 S VDD VSS
XP0 node S A0 VDD sg13_lv_pmos w=0.74u l=1.3e-7 ng=1 m=1
XN0 node S A1 VSS sg13_lv_nmos w=0.74u
+ l=0.14u ng=1 m=1
.ends ns_mux2i_gdi_1
