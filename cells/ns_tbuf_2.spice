* input inverter, enable inverter and a stacked inverter in two fingers, active-low TE_B
.subckt ns_tbuf_2 Z A TE_B VDD VSS
XN0 a_n A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XP0 a_n A VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XN1 te TE_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XP1 te TE_B VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XN2 stack_n te VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
XN3 Z a_n stack_n VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
XP2 stack_p TE_B VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=2 m=1
XP3 Z a_n stack_p VDD sg13_lv_pmos w=2.0u l=0.13u ng=2 m=1
.ends ns_tbuf_2
