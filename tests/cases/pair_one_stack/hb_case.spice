.subckt hb_case A B Y VDD VSS
XN0 Y A S0 VSS sg13_lv_nmos w=0.64u l=0.13u
XN1 S0 B VSS VSS sg13_lv_nmos w=0.64u l=0.13u
XP0 Y A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XP1 Y B VDD VDD sg13_lv_pmos w=0.84u l=0.13u
.ends
