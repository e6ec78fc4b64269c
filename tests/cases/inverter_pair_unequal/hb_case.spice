.subckt hb_case A Y VDD VSS
XN0 AN A VSS VSS sg13_lv_nmos w=0.64u l=0.13u
XP0 AN A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XN1 Y AN VSS VSS sg13_lv_nmos w=0.46u l=0.13u
XP1 Y AN VDD VDD sg13_lv_pmos w=0.83u l=0.13u
.ends
