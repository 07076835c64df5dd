* enable inverter and a stacked inverter in two fingers, active-low TE_B
.subckt ns_tinv_2 Z A TE_B VDD VSS
XN0 TE TE_B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP0 TE TE_B VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XN1 stack_n TE VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
XN2 Z A stack_n VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
XP1 stack_p TE_B VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=2 m=1
XP2 Z A stack_p VDD sg13_lv_pmos w=2.0u l=0.13u ng=2 m=1
.ends ns_tinv_2
