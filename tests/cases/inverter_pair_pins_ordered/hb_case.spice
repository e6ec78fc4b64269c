.subckt hb_case A Y Z VDD VSS
XN0 Z A VSS VSS sg13_lv_nmos w=0.64u l=0.13u
XP0 Z A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XN1 Y Z VSS VSS sg13_lv_nmos w=0.64u l=0.13u
XP1 Y Z VDD VDD sg13_lv_pmos w=0.84u l=0.13u
.ends
