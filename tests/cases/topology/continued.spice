* a continuation line carries the model
.subckt ns_mux2i_gdi_1 Y A0 A1 S VDD VSS
XP0 node S A0 VDD
+ sg13_lv_pmos w=0.74u l=0.13u
XN0 node S A1 VSS sg13_lv_nmos w=0.74u l=0.13u
XP1 Y node VDD VDD sg13_lv_pmos w=0.74u l=0.13u
XN1 Y node VSS VSS sg13_lv_nmos w=0.74u l=0.13u
Cw0 A0 VSS 1e-16
.ends
