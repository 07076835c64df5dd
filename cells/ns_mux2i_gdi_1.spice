* modified GDI cell (G = S, P = A0, N = A1) and a restoring inverter
.subckt ns_mux2i_gdi_1 Y A0 A1 S VDD VSS
XP0 node S A0 VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
XN0 node S A1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP1 Y node VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
XN1 Y node VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends ns_mux2i_gdi_1
