* the same fingers with one on another bulk are two devices
.subckt ns_tinv_2 Z A TE_B VDD VSS
X0 VSS te stack_n VSS sg13_lv_nmos w=0.74u l=0.13u
X1 stack_n te VSS VDD sg13_lv_nmos w=0.74u l=0.13u
.ends
