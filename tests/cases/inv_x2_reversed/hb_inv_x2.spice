.subckt hb_inv_x2 A Y VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.92u l=0.13u
XN1 Y A VSS VSS sg13_lv_nmos w=0.92u l=0.13u
XP0 Y A VDD VDD sg13_lv_pmos w=1.20u l=0.13u
XP1 Y A VDD VDD sg13_lv_pmos w=1.20u l=0.13u
.ends
