* enable inverter and a stacked inverter in four fingers, active-low TE_B
.subckt ns_tinv_4 Z A TE_B VDD VSS
XN0 TE TE_B VSS VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 m=1
XP0 TE TE_B VDD VDD sg13_lv_pmos w=1.14u l=0.13u ng=1 m=1
XN1 stack_n TE VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=4 m=1
XN2 Z A stack_n VSS sg13_lv_nmos w=2.96u l=0.13u ng=4 m=1
XP1 stack_p TE_B VDD VDD sg13_lv_pmos w=4.0u l=0.13u ng=4 m=1
XP2 Z A stack_p VDD sg13_lv_pmos w=4.0u l=0.13u ng=4 m=1
.ends ns_tinv_4
