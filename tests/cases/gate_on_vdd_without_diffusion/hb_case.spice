.subckt hb_case A B Y Z VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.92u l=0.13u
XP0 Y VDD B VDD sg13_lv_pmos w=1.20u l=0.13u
XN1 Z Y VSS VSS sg13_lv_nmos w=0.92u l=0.13u
XP1 Z VDD B VDD sg13_lv_pmos w=1.20u l=0.13u
.ends
