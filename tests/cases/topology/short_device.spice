* a device line with its bulk left out
.subckt ns_tinv_2 Z A TE_B VDD VSS
X0 VSS te stack_n sg13_lv_nmos w=0.74u l=0.13u
.ends
