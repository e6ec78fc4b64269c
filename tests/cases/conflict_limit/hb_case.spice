.subckt hb_case A B Y VDD VSS
XN0 AN A VSS VSS sg13_lv_nmos w=0.64u l=0.13u
XP0 AN A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XN1 BN B VSS VSS sg13_lv_nmos w=0.64u l=0.13u
XP1 BN B VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XN2 N1 AN S0 VSS sg13_lv_nmos w=0.64u l=0.13u
XN3 S0 BN VSS VSS sg13_lv_nmos w=0.64u l=0.13u
XP2 N1 AN VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XP3 N1 BN VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XN4 N2 N1 VSS VSS sg13_lv_nmos w=0.64u l=0.13u
XP4 N2 N1 VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XN5 N3 N2 VSS VSS sg13_lv_nmos w=0.64u l=0.13u
XN6 N3 B VSS VSS sg13_lv_nmos w=0.64u l=0.13u
XP5 N3 N2 S1 VDD sg13_lv_pmos w=0.84u l=0.13u
XP6 S1 B VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XN7 N4 N3 VSS VSS sg13_lv_nmos w=0.64u l=0.13u
XP7 N4 N3 VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XN8 Y N4 VSS VSS sg13_lv_nmos w=0.64u l=0.13u
XP8 Y N4 VDD VDD sg13_lv_pmos w=0.84u l=0.13u
.ends
