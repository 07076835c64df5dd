* ns_mux2i_gdi_1, extracted by Magic
.subckt ns_mux2i_gdi_1 Y A0 A1 S VDD VSS
X0 Y node VSS VSS sg13_lv_nmos ad=0.4514p pd=2.7u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X1 node S A1 VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X2 node S A0 VDD sg13_lv_pmos ad=0.2516p pd=2.16u as=0.25l6p ps=2.16u w=0.74u l=0.13u pre_layout=0
X3 Y node VDD VDD sg13_lv_pmos ad=0.4514p pd=2.7u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
Cw0 A0 A1 9.61e-18
Cw1 A0 S 1.2699e-16
Cw2 A0 VDD 3.241e-17
Cw3 A0 VSS 5.468e-17
Cw4 A0 Y 1.59e-18
Cw5 A0 node 8.782e-17
Cw6 A1 S 8.331e-17
Cw7 A1 VSS 1.041e-16
Cw8 A1 Y 1.59e-18
Cw9 A1 node 8.839e-17
Cw10 S VDD 9.648e-17
Cw11 S VSS 3.5417e-16
Cw12 S Y 2.07e-17
Cw13 S node 1.09e-16
Cw14 VDD VSS 1.439e-16
Cw15 VDD Y 8.301e-17
Cw16 VDD node 2.0793e-16
Cw17 VSS Y 2.1162e-16
Cw18 VSS node 2.69e-16
Cw19 Y node 6.563e-17
.ends ns_mux2i_gdi_1
