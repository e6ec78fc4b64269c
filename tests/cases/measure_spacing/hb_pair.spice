.subckt hb_pair D VDD VSS
XNA A D VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XPA A D VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XNB B D VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XPB B D VDD VDD sg13_lv_pmos w=0.50u l=0.13u
.ends
