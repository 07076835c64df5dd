* two fingers whose stack nodes are not joined are two devices each
.subckt ns_tinv_2 Z A TE_B VDD VSS
X0 VSS te stack_n1 VSS sg13_lv_nmos w=0.74u l=0.13u
X1 stack_n2 te VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X2 stack_n1 A Z VSS sg13_lv_nmos w=0.74u l=0.13u
X3 Z A stack_n2 VSS sg13_lv_nmos w=0.74u l=0.13u
X4 VDD TE_B stack_p VDD sg13_lv_pmos w=1u l=0.13u
X5 stack_p TE_B VDD VDD sg13_lv_pmos w=1u l=0.13u
X6 Z A stack_p VDD sg13_lv_pmos w=1u l=0.13u
X7 stack_p A Z VDD sg13_lv_pmos w=1u l=0.13u
X8 te TE_B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X9 te TE_B VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends
