* no load inverter
.subckt ns_mux2i_gdi_1 Y A0 A1 S VDD VSS
.ends ns_mux2i_gdi_1
