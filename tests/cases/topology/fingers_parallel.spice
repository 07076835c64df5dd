* parallel fingers and their near misses
.subckt ns_fingers_2 Z A VSS
XN0 Z A mid VSS sg13_lv_nmos w=0.74u l=0.13u
XN1 mid A Z VSS sg13_lv_nmos w=0.74u l=0.13u
XN2 mid A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends ns_fingers_2
.subckt ns_lengths_2 Z A VSS
XN0 Z A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XN1 VSS A Z VSS sg13_lv_nmos w=0.74u l=0.135u
.ends ns_lengths_2
.subckt ns_lengths_reversed_2 Z A VSS
XN0 Z A VSS VSS sg13_lv_nmos w=0.74u l=0.135u
XN1 VSS A Z VSS sg13_lv_nmos w=0.74u l=0.13u
.ends ns_lengths_reversed_2
.subckt ns_models_2 Z A VDD VSS
XN0 Z A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP0 Z A VSS VSS sg13_lv_pmos w=0.74u l=0.13u
.ends ns_models_2
.subckt ns_bulk_missing_1 Z A VSS
XN0 Z A VSS sg13_lv_nmos w=0.74u l=0.13u
.ends ns_bulk_missing_1
.subckt ns_no_length_2 Z A VSS
XN0 Z A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XN1 VSS A Z VSS sg13_lv_nmos w=0.74u
.ends ns_no_length_2
