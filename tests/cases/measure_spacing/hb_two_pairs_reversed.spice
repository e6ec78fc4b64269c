.subckt hb_two_pairs_reversed IN VDD VSS
XNA A IN VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XPA A IN VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XNB B IN VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XPB B IN VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XNC C IN VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XPC C IN VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XND D IN VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XPD D IN VDD VDD sg13_lv_pmos w=0.50u l=0.13u
.ends
