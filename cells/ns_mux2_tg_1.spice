* select inverter, two transmission gates onto node, two-stage output buffer
.subckt ns_mux2_tg_1 X A0 A1 S VDD VSS
XN0 SB S VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XP0 SB S VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
XN1 node SB A0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XP1 node S A0 VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
XN2 node S A1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XP2 node SB A1 VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
XN3 mb node VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XP3 mb node VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
XN4 X mb VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP4 X mb VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends ns_mux2_tg_1
