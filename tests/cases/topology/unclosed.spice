* a subcircuit with no end
.subckt ns_mux2i_gdi_1 Y A0 A1 S VDD VSS
XN0 node S A1 VSS sg13_lv_nmos w=0.74u l=0.13u
