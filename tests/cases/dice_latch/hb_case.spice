.subckt hb_case VDD VSS
XP0 A0 A3 VDD VDD sg13_lv_pmos w=1.20u l=0.13u
XN0 A0 A1 VSS VSS sg13_lv_nmos w=0.92u l=0.13u
XP1 A1 A0 VDD VDD sg13_lv_pmos w=1.20u l=0.13u
XN1 A1 A2 VSS VSS sg13_lv_nmos w=0.92u l=0.13u
XP2 A2 A1 VDD VDD sg13_lv_pmos w=1.20u l=0.13u
XN2 A2 A3 VSS VSS sg13_lv_nmos w=0.92u l=0.13u
XP3 A3 A2 VDD VDD sg13_lv_pmos w=1.20u l=0.13u
XN3 A3 A0 VSS VSS sg13_lv_nmos w=0.92u l=0.13u
.ends
