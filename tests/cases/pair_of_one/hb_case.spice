.subckt hb_case VDD VSS
XN0 X A VSS VSS sg13_lv_nmos w=0.92u l=0.13u
XP0 Z A VDD VDD sg13_lv_pmos w=1.20u l=0.13u
XN1 W B VSS VSS sg13_lv_nmos w=0.92u l=0.13u
XP1 Y B VDD VDD sg13_lv_pmos w=1.20u l=0.13u
.ends
